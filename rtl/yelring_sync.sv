// yelring_sync: two-flop synchroniser into the domain of `clk`.
// Used only for single bits, Gray-coded buses and buses that are held
// quasi-static and checked for stability after the crossing (M, band override).
// Every flop resets to 0.
module yelring_sync #(
    parameter int W = 1
) (
    input  logic         clk,
    input  logic         rst_n,   // asynchronous, active low
    input  logic [W-1:0] d,       // from another clock domain or a pin
    output logic [W-1:0] q
);
    logic [W-1:0] meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= '0;
            q    <= '0;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end
endmodule
