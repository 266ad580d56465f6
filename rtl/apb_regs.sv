// APB register block
module apb_regs
    import tx_pkg::*;
(
    input  logic        pclk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic [2:0]  mode,
    output logic [5:0]  trim_p,
    output logic [5:0]  trim_n,
    output logic [5:0]  cmp_trim,
    output logic [2:0]  pre,
    output logic [2:0]  post,
    output logic        zcal_start,
    output logic        train_start,

    input  logic        zcal_busy,
    input  logic        zcal_done,
    input  logic        zcal_timeout,
    input  logic        zcal_load,
    input  logic [5:0]  zcal_cmp_trim,
    input  logic [5:0]  zcal_trim_p,
    input  logic [5:0]  zcal_trim_n,
    input  logic [15:0] zcal_decisions,
    input  logic        train_busy,
    input  logic        train_done,
    input  logic        train_timeout,
    input  logic        train_converged,
    input  logic        train_load,
    input  logic [2:0]  train_pre,
    input  logic [2:0]  train_post,
    input  logic [6:0]  train_margin,
    input  logic [15:0] train_requests
);
    // Addresses
    localparam logic [7:0] ADDR_CTRL     = 8'h00;
    localparam logic [7:0] ADDR_STATUS   = 8'h04;
    localparam logic [7:0] ADDR_TRIM     = 8'h08;
    localparam logic [7:0] ADDR_FFE      = 8'h0C;
    localparam logic [7:0] ADDR_MARGIN   = 8'h10;
    localparam logic [7:0] ADDR_DECISION = 8'h14;
    localparam logic [7:0] ADDR_REQUESTS = 8'h18;

    logic        access;
    logic        busy;
    logic        known;
    logic        write_ok;
    logic [31:0] read_value;

    logic [2:0]  write_mode;
    logic        write_zcal_start;
    logic        write_train_start;
    logic [3:0]  write_pre;
    logic [3:0]  write_post;

    assign write_mode        = pwdata[2:0];
    assign write_zcal_start  = pwdata[8];
    assign write_train_start = pwdata[9];
    assign write_pre         = pwdata[3:0];
    assign write_post        = pwdata[11:8];

    assign access = psel && penable;
    assign busy   = zcal_busy || train_busy;
    assign pready = 1'b1;

    // Decode the address
    always_comb begin
        case (paddr)
            ADDR_CTRL, ADDR_STATUS, ADDR_TRIM, ADDR_FFE,
            ADDR_MARGIN, ADDR_DECISION, ADDR_REQUESTS: known = 1'b1;
            default: known = 1'b0;
        endcase
    end

    // Check a write before it lands
    // Every write is refused while a sequencer runs, and a start needs the calibration mode in
    // the same write, so software can never move the codes under a running search.
    always_comb begin
        write_ok = 1'b0;
        if (!busy) begin
            case (paddr)
                ADDR_CTRL: write_ok = write_mode <= MODE_CALIBRATION
                                      && !(write_zcal_start && write_train_start)
                                      && (!(write_zcal_start || write_train_start)
                                          || write_mode == MODE_CALIBRATION);
                ADDR_TRIM: write_ok = 1'b1;
                ADDR_FFE:  write_ok = int'(write_pre) <= PRE_MAX && int'(write_post) <= POST_MAX;
                default:   write_ok = 1'b0;
            endcase
        end
    end

    assign pslverr = access && (pwrite ? !write_ok : !known);

    // Write the registers and take the sequencers' results
    always_ff @(posedge pclk or negedge rst_n) begin
        if (!rst_n) begin
            mode        <= MODE_IDLE;
            trim_p      <= 6'(CODE_MID);
            trim_n      <= 6'(CODE_MID);
            cmp_trim    <= 6'(CODE_MID);
            pre         <= '0;
            post        <= '0;
            zcal_start  <= 1'b0;
            train_start <= 1'b0;
        end else begin
            zcal_start  <= 1'b0;
            train_start <= 1'b0;

            if (access && pwrite && write_ok) begin
                case (paddr)
                    ADDR_CTRL: begin
                        mode        <= write_mode;
                        zcal_start  <= write_zcal_start;
                        train_start <= write_train_start;
                    end
                    ADDR_TRIM: begin
                        trim_p   <= pwdata[5:0];
                        trim_n   <= pwdata[13:8];
                        cmp_trim <= pwdata[21:16];
                    end
                    default: begin
                        pre  <= write_pre[2:0];
                        post <= write_post[2:0];
                    end
                endcase
            end

            if (zcal_load) begin
                trim_p   <= zcal_trim_p;
                trim_n   <= zcal_trim_n;
                cmp_trim <= zcal_cmp_trim;
            end

            if (train_load) begin
                pre  <= train_pre;
                post <= train_post;
            end
        end
    end

    // Read back
    always_comb begin
        case (paddr)
            ADDR_CTRL:     read_value = {29'd0, mode};
            ADDR_STATUS:   read_value = {25'd0, train_converged, train_timeout, train_done, train_busy,
                                         zcal_timeout, zcal_done, zcal_busy};
            ADDR_TRIM:     read_value = {10'd0, cmp_trim, 2'd0, trim_n, 2'd0, trim_p};
            ADDR_FFE:      read_value = {21'd0, post, 5'd0, pre};
            ADDR_MARGIN:   read_value = {25'd0, train_margin};
            ADDR_DECISION: read_value = {16'd0, zcal_decisions};
            ADDR_REQUESTS: read_value = {16'd0, train_requests};
            default:       read_value = '0;
        endcase
    end

    assign prdata = (psel && !pwrite) ? read_value : '0;
endmodule
