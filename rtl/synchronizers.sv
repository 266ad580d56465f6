// Clock-domain synchronizers

// Two-stage bit synchronizer
module sync_2ff #(
    parameter logic RESET_VALUE = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);
    logic meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= RESET_VALUE;
            q    <= RESET_VALUE;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end
endmodule

// Reset synchronizer, asserted at once and released on the domain's clock
module reset_sync (
    input  logic clk,
    input  logic async_rst_n,
    output logic rst_n
);
    logic meta;

    always_ff @(posedge clk or negedge async_rst_n) begin
        if (!async_rst_n) begin
            meta  <= 1'b0;
            rst_n <= 1'b0;
        end else begin
            meta  <= 1'b1;
            rst_n <= meta;
        end
    end
endmodule

// Bus handshake: the source holds a shadow copy until the destination acknowledges it
module bus_handshake #(
    parameter int WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic [WIDTH-1:0] src_data,
    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] dst_data
);
    logic [WIDTH-1:0] shadow;
    logic             request;
    logic             request_seen;
    logic             request_synced;
    logic             acknowledge_synced;

    // Launch a new value once the last one is acknowledged
    always_ff @(posedge src_clk or negedge src_rst_n) begin
        if (!src_rst_n) begin
            shadow  <= RESET_VALUE;
            request <= 1'b0;
        end else if (request == acknowledge_synced && src_data != shadow) begin
            shadow  <= src_data;
            request <= ~request;
        end
    end

    sync_2ff request_sync (.clk(dst_clk), .rst_n(dst_rst_n), .d(request), .q(request_synced));

    // Capture the shadow when the request toggles
    always_ff @(posedge dst_clk or negedge dst_rst_n) begin
        if (!dst_rst_n) begin
            dst_data     <= RESET_VALUE;
            request_seen <= 1'b0;
        end else if (request_synced != request_seen) begin
            dst_data     <= shadow;
            request_seen <= request_synced;
        end
    end

    sync_2ff acknowledge_sync (.clk(src_clk), .rst_n(src_rst_n), .d(request_seen), .q(acknowledge_synced));
endmodule
