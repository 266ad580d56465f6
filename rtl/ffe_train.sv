// FFE tap search against the far-end margin count
module ffe_train
    import tx_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] margin_count,
    input  logic        margin_valid,
    output logic        margin_req,
    output logic [6:0]  margin_threshold,
    output logic [2:0]  trial_pre,
    output logic [2:0]  trial_post,
    output logic        busy,
    output logic        done,
    output logic        timeout,
    output logic        converged,
    output logic        load,
    output logic [2:0]  best_pre,
    output logic [2:0]  best_post,
    output logic [6:0]  best_margin,
    output logic [15:0] requests
);
    typedef enum logic [2:0] {IDLE, SETTLE, REQUEST, WAIT, SCORE} state_t;

    // Let the trial selects reach the driver before the first request of a pair
    localparam int SETTLE_CYCLES = 4;

    state_t      state;
    logic [2:0]  bit_index;
    logic [6:0]  margin;
    logic [6:0]  trial;
    logic [12:0] wait_cycles;
    logic [2:0]  settle_cycles;
    logic        last_pair;
    logic        better;

    assign busy      = state != IDLE;
    assign trial     = margin | (7'd1 << bit_index);
    assign last_pair = trial_pre == 3'(PRE_MAX) && trial_post == 3'(POST_MAX);

    // Keep the first pair of equal margin, so a tie goes to the smaller pre and then the smaller post
    assign better = margin > best_margin;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= IDLE;
            bit_index        <= 3'd6;
            margin           <= '0;
            margin_req       <= 1'b0;
            margin_threshold <= '0;
            trial_pre        <= '0;
            trial_post       <= '0;
            wait_cycles      <= '0;
            settle_cycles    <= '0;
            done             <= 1'b0;
            timeout          <= 1'b0;
            converged        <= 1'b0;
            load             <= 1'b0;
            best_pre         <= '0;
            best_post        <= '0;
            best_margin      <= '0;
            requests         <= '0;
        end else begin
            margin_req <= 1'b0;
            load       <= 1'b0;

            case (state)
                IDLE: begin
                    margin_threshold <= '0;
                    if (start) begin
                        state         <= SETTLE;
                        trial_pre     <= '0;
                        trial_post    <= '0;
                        bit_index     <= 3'd6;
                        margin        <= '0;
                        settle_cycles <= '0;
                        done          <= 1'b0;
                        timeout       <= 1'b0;
                        converged     <= 1'b0;
                        best_pre      <= '0;
                        best_post     <= '0;
                        best_margin   <= '0;
                        requests      <= '0;
                    end
                end

                SETTLE: begin
                    settle_cycles <= settle_cycles + 3'd1;
                    if (int'(settle_cycles) == SETTLE_CYCLES - 1) state <= REQUEST;
                end

                // Ask for the count at the next threshold of the binary search
                REQUEST: begin
                    margin_req       <= 1'b1;
                    margin_threshold <= trial;
                    wait_cycles      <= '0;
                    requests         <= requests + 16'd1;
                    state            <= WAIT;
                end

                WAIT: begin
                    wait_cycles <= wait_cycles + 13'd1;
                    if (margin_valid) begin
                        if (margin_count == MARGIN_BITS) margin <= trial;
                        if (bit_index == 3'd0) state <= SCORE;
                        else begin
                            bit_index <= bit_index - 3'd1;
                            state     <= REQUEST;
                        end
                    end else if (int'(wait_cycles) + 1 >= ANSWER_CYCLES) begin
                        // End with the codes at (0, 0) when the sampler stays silent
                        state       <= IDLE;
                        done        <= 1'b1;
                        timeout     <= 1'b1;
                        load        <= 1'b1;
                        best_pre    <= '0;
                        best_post   <= '0;
                        best_margin <= '0;
                    end
                end

                // Keep the best pair and move to the next
                SCORE: begin
                    if (better) begin
                        best_pre    <= trial_pre;
                        best_post   <= trial_post;
                        best_margin <= margin;
                    end
                    margin        <= '0;
                    bit_index     <= 3'd6;
                    settle_cycles <= '0;
                    if (last_pair) begin
                        state     <= IDLE;
                        done      <= 1'b1;
                        load      <= 1'b1;
                        converged <= (better ? margin : best_margin) >= CONVERGED_CODE;
                    end else begin
                        state <= SETTLE;
                        if (trial_post == 3'(POST_MAX)) begin
                            trial_pre  <= trial_pre + 3'd1;
                            trial_post <= '0;
                        end else begin
                            trial_post <= trial_post + 3'd1;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end
endmodule
