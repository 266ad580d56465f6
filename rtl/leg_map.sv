// Tap codes to leg selects
module leg_map
    import tx_pkg::*;
(
    input  logic            clk,
    input  logic            rst_n,
    input  logic            idle,
    input  logic [2:0]      pre,
    input  logic [2:0]      post,
    output logic [LEGS-1:0] sel_main,
    output logic [LEGS-1:0] sel_pre,
    output logic [LEGS-1:0] sel_post
);
    logic [LEGS-1:0] next_main;
    logic [LEGS-1:0] next_pre;
    logic [LEGS-1:0] next_post;

    // Legs 0 to pre-1 take pre, the next post legs take post, the rest main
    always_comb begin
        for (int leg = 0; leg < LEGS; leg++) begin
            next_pre[leg]  = !idle && leg < int'(pre);
            next_post[leg] = !idle && leg >= int'(pre) && leg < int'(pre) + int'(post);
            next_main[leg] = !idle && leg >= int'(pre) + int'(post);
        end
    end

    // Register the selects so that they reach the driver as clean levels
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel_main <= '0;
            sel_pre  <= '0;
            sel_post <= '0;
        end else begin
            sel_main <= next_main;
            sel_pre  <= next_pre;
            sel_post <= next_post;
        end
    end
endmodule
