module yelring_widecatch (
    input  logic rst_n,
    input  logic upl,
    input  logic dnl,
    input  logic clk,
    input  logic clk_rst_n,
    output logic wide
);
    logic       up_toggle, dn_toggle;
    logic [1:0] seen, last;

    // a wide pulse may outlive its delayed copy by only a few hundred ps, so
    // each one clocks its own toggle and only the toggles cross into REF
    always_ff @(posedge upl or negedge rst_n) begin
        if (!rst_n) up_toggle <= 1'b0;
        else        up_toggle <= ~up_toggle;
    end

    always_ff @(posedge dnl or negedge rst_n) begin
        if (!rst_n) dn_toggle <= 1'b0;
        else        dn_toggle <= ~dn_toggle;
    end

    yelring_sync #(.W(2)) u_sync (
        .clk  (clk),
        .rst_n(clk_rst_n),
        .d    ({up_toggle, dn_toggle}),
        .q    (seen)
    );

    always_ff @(posedge clk or negedge clk_rst_n) begin
        if (!clk_rst_n) last <= '0;
        else            last <= seen;
    end

    assign wide = |(seen ^ last);
endmodule
