// Impedance calibration sequencer
module zcal_fsm
    import tx_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cmp_out,
    output logic        cmp_clk,
    output logic [1:0]  cmp_sel,
    output logic [2:0]  rep_on,
    output logic [5:0]  cmp_trim,
    output logic [5:0]  rep_trim_p,
    output logic [5:0]  rep_trim_n,
    output logic        busy,
    output logic        done,
    output logic        timeout,
    output logic        load,
    output logic [15:0] decisions
);
    typedef enum logic [1:0] {IDLE, OFFSET, PULLUP, PULLDOWN} step_t;

    step_t      step;
    logic [5:0] code;
    logic [5:0] step_decisions;
    logic [1:0] toggles;
    logic       last_q;
    logic       have_last;

    // Decide the next code
    logic       toggled;
    logic       settled;
    logic       lower;
    logic [5:0] next_code;
    logic       at_end;
    logic       out_of_decisions;

    always_comb begin
        toggled          = have_last && cmp_out != last_q;
        settled          = toggled && toggles == 2'd1;
        lower            = (step == PULLDOWN) ? !cmp_out : cmp_out;
        next_code        = lower ? code - 6'd1 : code + 6'd1;
        at_end           = next_code == 6'd0 || next_code == 6'd63;
        out_of_decisions = int'(step_decisions) + 1 >= CALIBRATION_DECISIONS;
    end

    assign busy = step != IDLE;

    // Step through offset, pull-up and pull-down
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step           <= IDLE;
            cmp_clk        <= 1'b0;
            code           <= 6'(CODE_MID);
            cmp_trim       <= 6'(CODE_MID);
            rep_trim_p     <= 6'(CODE_MID);
            rep_trim_n     <= 6'(CODE_MID);
            step_decisions <= '0;
            toggles        <= '0;
            last_q         <= 1'b0;
            have_last      <= 1'b0;
            done           <= 1'b0;
            timeout        <= 1'b0;
            load           <= 1'b0;
            decisions      <= '0;
        end else begin
            load <= 1'b0;

            if (step == IDLE) begin
                cmp_clk <= 1'b0;
                if (start) begin
                    step           <= OFFSET;
                    code           <= 6'(CODE_MID);
                    cmp_trim       <= 6'(CODE_MID);
                    step_decisions <= '0;
                    toggles        <= '0;
                    have_last      <= 1'b0;
                    done           <= 1'b0;
                    timeout        <= 1'b0;
                    decisions      <= '0;
                end
            end else if (!cmp_clk) begin
                cmp_clk <= 1'b1;
            end else begin
                // Sample the comparator as cmp_clk falls, half a period after its decision
                cmp_clk        <= 1'b0;
                decisions      <= decisions + 16'd1;
                step_decisions <= step_decisions + 6'd1;
                last_q         <= cmp_out;
                have_last      <= 1'b1;
                if (toggled) toggles <= toggles + 2'd1;

                if (settled) begin
                    step_decisions <= '0;
                    toggles        <= '0;
                    have_last      <= 1'b0;
                    code           <= 6'(CODE_MID);
                    case (step)
                        OFFSET: begin
                            step       <= PULLUP;
                            rep_trim_p <= 6'(CODE_MID);
                        end
                        PULLUP: begin
                            step       <= PULLDOWN;
                            rep_trim_n <= 6'(CODE_MID);
                        end
                        default: begin
                            step <= IDLE;
                            done <= 1'b1;
                            load <= 1'b1;
                        end
                    endcase
                end else begin
                    code <= next_code;
                    case (step)
                        OFFSET:  cmp_trim   <= next_code;
                        PULLUP:  rep_trim_p <= next_code;
                        default: rep_trim_n <= next_code;
                    endcase
                    if (at_end || out_of_decisions) begin
                        step    <= IDLE;
                        done    <= 1'b1;
                        timeout <= 1'b1;
                    end
                end
            end
        end
    end

    // Route the comparator and enable the replicas for each step
    always_comb begin
        case (step)
            PULLUP: begin
                cmp_sel = CMP_ZQ;
                rep_on  = 3'b001;
            end
            PULLDOWN: begin
                cmp_sel = CMP_INTERNAL;
                rep_on  = 3'b110;
            end
            default: begin
                cmp_sel = CMP_VREF;
                rep_on  = 3'b000;
            end
        endcase
    end
endmodule
