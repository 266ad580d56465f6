// Texra control constants
package tx_pkg;

    // Modes
    localparam logic [2:0] MODE_DATA        = 3'd0;
    localparam logic [2:0] MODE_PRBS7       = 3'd1;
    localparam logic [2:0] MODE_PRBS15      = 3'd2;
    localparam logic [2:0] MODE_PRBS31      = 3'd3;
    localparam logic [2:0] MODE_IDLE        = 3'd4;
    localparam logic [2:0] MODE_CALIBRATION = 3'd5;

    // PRBS selects
    localparam logic [1:0] PRBS7  = 2'd0;
    localparam logic [1:0] PRBS15 = 2'd1;
    localparam logic [1:0] PRBS31 = 2'd2;

    // Comparator input selects
    localparam logic [1:0] CMP_VREF     = 2'b00;
    localparam logic [1:0] CMP_ZQ       = 2'b01;
    localparam logic [1:0] CMP_INTERNAL = 2'b10;

    // Driver and code ranges
    localparam int LEGS     = 24;
    localparam int PRE_MAX  = 4;
    localparam int POST_MAX = 7;
    localparam int CODE_MID = 32;

    // Calibration and training limits
    localparam int          CALIBRATION_DECISIONS = 64;
    localparam logic [15:0] MARGIN_BITS           = 16'd1016;
    localparam logic [6:0]  CONVERGED_CODE        = 7'd25;
    localparam int          ANSWER_CYCLES         = 4096;

endpackage
