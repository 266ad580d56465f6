// Texra transmitter control
module tx_ctrl
    import tx_pkg::*;
(
    // APB
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // Data
    input  logic        word_clk,
    input  logic [31:0] word,
    input  logic        byte_clk,
    output logic [7:0]  \byte ,

    // Driver controls
    output logic [23:0] sel_main,
    output logic [23:0] sel_pre,
    output logic [23:0] sel_post,
    output logic [5:0]  trim_p,
    output logic [5:0]  trim_n,

    // Calibration
    output logic        cmp_clk,
    output logic [5:0]  cmp_trim,
    output logic [1:0]  cmp_sel,
    output logic [2:0]  rep_on,
    output logic [5:0]  rep_trim_p,
    output logic [5:0]  rep_trim_n,
    input  logic        cmp_out,

    // Margin interface
    output logic        margin_req,
    output logic [6:0]  margin_threshold,
    input  logic [15:0] margin_count,
    input  logic        margin_valid
);
    logic        pclk_rst_n;
    logic        word_rst_n;
    logic        byte_rst_n;

    logic [2:0]  mode;
    logic [5:0]  reg_cmp_trim;
    logic [2:0]  reg_pre;
    logic [2:0]  reg_post;
    logic        zcal_start;
    logic        train_start;

    logic        zcal_busy;
    logic        zcal_done;
    logic        zcal_timeout;
    logic        zcal_load;
    logic [5:0]  zcal_cmp_trim;
    logic [15:0] zcal_decisions;

    logic [2:0]  trial_pre;
    logic [2:0]  trial_post;
    logic        train_busy;
    logic        train_done;
    logic        train_timeout;
    logic        train_converged;
    logic        train_load;
    logic [2:0]  best_pre;
    logic [2:0]  best_post;
    logic [6:0]  best_margin;
    logic [15:0] train_requests;

    logic [2:0]  word_mode;
    logic [2:0]  last_word_mode;
    logic [1:0]  prbs_select;
    logic [31:0] prbs_word;
    logic [31:0] data_word;
    logic [31:0] source_word;

    // Reset each domain through its own synchronizer
    reset_sync pclk_reset (.clk(pclk),     .async_rst_n(presetn), .rst_n(pclk_rst_n));
    reset_sync word_reset (.clk(word_clk), .async_rst_n(presetn), .rst_n(word_rst_n));
    reset_sync byte_reset (.clk(byte_clk), .async_rst_n(presetn), .rst_n(byte_rst_n));

    // Registers
    apb_regs registers (
        .pclk, .rst_n(pclk_rst_n), .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .mode, .trim_p, .trim_n, .cmp_trim(reg_cmp_trim), .pre(reg_pre), .post(reg_post),
        .zcal_start, .train_start,
        .zcal_busy, .zcal_done, .zcal_timeout, .zcal_load, .zcal_cmp_trim,
        .zcal_trim_p(rep_trim_p), .zcal_trim_n(rep_trim_n), .zcal_decisions,
        .train_busy, .train_done, .train_timeout, .train_converged, .train_load,
        .train_pre(best_pre), .train_post(best_post), .train_margin(best_margin), .train_requests
    );

    // Impedance calibration
    zcal_fsm calibration (
        .clk(pclk), .rst_n(pclk_rst_n), .start(zcal_start), .cmp_out,
        .cmp_clk, .cmp_sel, .rep_on, .cmp_trim(zcal_cmp_trim), .rep_trim_p, .rep_trim_n,
        .busy(zcal_busy), .done(zcal_done), .timeout(zcal_timeout), .load(zcal_load),
        .decisions(zcal_decisions)
    );

    // Hold the calibrated offset code through the cycle in which the register takes it
    assign cmp_trim = (zcal_busy || zcal_load) ? zcal_cmp_trim : reg_cmp_trim;

    // FFE training
    ffe_train training (
        .clk(pclk), .rst_n(pclk_rst_n), .start(train_start), .margin_count, .margin_valid,
        .margin_req, .margin_threshold, .trial_pre, .trial_post,
        .busy(train_busy), .done(train_done), .timeout(train_timeout), .converged(train_converged),
        .load(train_load), .best_pre, .best_post, .best_margin, .requests(train_requests)
    );

    // Leg selects from the trial pair while training runs
    leg_map legs (
        .clk(pclk), .rst_n(pclk_rst_n), .idle(mode == MODE_IDLE),
        .pre(train_busy ? trial_pre : reg_pre), .post(train_busy ? trial_post : reg_post),
        .sel_main, .sel_pre, .sel_post
    );

    // Bring the mode into the word domain
    bus_handshake #(.WIDTH(3), .RESET_VALUE(tx_pkg::MODE_IDLE)) mode_crossing (
        .src_clk(pclk), .src_rst_n(pclk_rst_n), .src_data(mode),
        .dst_clk(word_clk), .dst_rst_n(word_rst_n), .dst_data(word_mode)
    );

    // Pick the word source
    always_comb begin
        case (word_mode)
            MODE_PRBS15: prbs_select = PRBS15;
            MODE_PRBS31: prbs_select = PRBS31;
            default:     prbs_select = PRBS7;
        endcase
    end

    always_ff @(posedge word_clk or negedge word_rst_n) begin
        if (!word_rst_n) begin
            last_word_mode <= MODE_IDLE;
            data_word      <= '0;
            source_word    <= '0;
        end else begin
            last_word_mode <= word_mode;
            data_word      <= word;

            // Follow the mode one cycle late so that the first PRBS word out is the seed word
            case (last_word_mode)
                MODE_DATA:                                             source_word <= data_word;
                MODE_PRBS7, MODE_PRBS15, MODE_PRBS31, MODE_CALIBRATION: source_word <= prbs_word;
                default:                                               source_word <= '0;
            endcase
        end
    end

    // Restart the sequence from its seed on every mode change
    prbs generator (
        .clk(word_clk), .rst_n(word_rst_n), .restart(word_mode != last_word_mode),
        .select(prbs_select), .word(prbs_word)
    );

    // Word to byte
    gearbox serializer (
        .word_clk, .word_rst_n, .word_in(source_word),
        .byte_clk, .byte_rst_n, .byte_out(\byte )
    );
endmodule
