// yelring_fbcount: counts FB rising edges for the band search and the lock
// windows. The count runs in the FB domain as a Gray code (one bit changes per
// FB edge, so a sample taken at any instant reads the count just before or just
// after an edge) and is synchronised into the REF domain and turned back into
// binary there. The REF domain takes differences of it over its own windows.
//
// Width: a 16-cycle window at N = 12 with the ring at its rated top
// (1.2 GHz x 1.3) holds 42 FB edges; 8 bits leave room for any ring speed the
// dividers can follow, and the window difference is taken modulo 256.
module yelring_fbcount #(
    parameter int CW = 8
) (
    input  logic          fb_clk,
    input  logic          rst_fb_n,   // FB-domain reset (synchronised release)
    input  logic          ref_clk,
    input  logic          rst_ref_n,  // REF-domain reset (synchronised release)
    output logic [CW-1:0] cnt         // REF domain, binary, free-running modulo 2^CW
);
    logic [CW-1:0] bin_f;    // FB domain, binary
    logic [CW-1:0] gray_f;   // FB domain, registered Gray copy: the only crossing signal
    logic [CW-1:0] bin_next;
    logic [CW-1:0] gray_r;   // REF domain, after two flops

    assign bin_next = bin_f + 1'b1;

    always_ff @(posedge fb_clk or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            bin_f  <= '0;
            gray_f <= '0;
        end else begin
            bin_f  <= bin_next;
            gray_f <= bin_next ^ (bin_next >> 1);
        end
    end

    yelring_sync #(.W(CW)) u_sync (
        .clk  (ref_clk),
        .rst_n(rst_ref_n),
        .d    (gray_f),
        .q    (gray_r)
    );

    // Gray to binary: bit i is the XOR of Gray bits i and above.
    function automatic logic [CW-1:0] gray2bin(input logic [CW-1:0] g);
        logic [CW-1:0] b;
        b[CW-1] = g[CW-1];
        for (int i = CW - 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
        return b;
    endfunction

    assign cnt = gray2bin(gray_r);
endmodule
