module yelring_edgecount #(
    parameter int W = 8
) (
    input  logic         edge_clk,
    input  logic         edge_rst_n,
    input  logic         clk,
    input  logic         rst_n,
    output logic [W-1:0] count
);
    logic [W-1:0] binary, binary_next, gray, gray_seen;

    // counted in the edge's own domain; only the gray copy crosses
    assign binary_next = binary + 1'b1;

    always_ff @(posedge edge_clk or negedge edge_rst_n) begin
        if (!edge_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    yelring_sync #(.W(W)) u_sync (
        .clk  (clk),
        .rst_n(rst_n),
        .d    (gray),
        .q    (gray_seen)
    );

    function automatic logic [W-1:0] gray_to_binary(input logic [W-1:0] g);
        logic [W-1:0] b;
        b[W-1] = g[W-1];
        for (int i = W - 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
        return b;
    endfunction

    assign count = gray_to_binary(gray_seen);
endmodule
