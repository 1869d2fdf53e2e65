module yelring_refloss (
    input  logic ref_clk,
    input  logic rst_ref_n,
    input  logic fb_clk,
    input  logic rst_fb_n,
    input  logic pumps_on,
    output logic prop_ok,
    output logic hold,
    output logic hold_toggle
);
    logic [2:0] ref_binary, ref_binary_next, ref_gray;
    logic [2:0] capture, previous;
    logic       arm_clr_n, armed, missed, first_miss;

    // reference edges, gray coded
    assign ref_binary_next = ref_binary + 1'b1;

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            ref_binary <= '0;
            ref_gray   <= '0;
        end else begin
            ref_binary <= ref_binary_next;
            ref_gray   <= ref_binary_next ^ (ref_binary_next >> 1);
        end
    end

    // capture on FB's falling edge, half an FB period from REF's edge in lock.
    // three bits, so an FB interval with up to seven REF edges still reads as
    // a change and a fast FB never aliases to a miss
    always_ff @(negedge fb_clk or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            capture  <= '0;
            previous <= '0;
        end else begin
            capture  <= ref_gray;
            previous <= capture;
        end
    end

    // armed while the sequencer runs the pumps; dropping pumps_on clears the
    // hold with or without FB edges
    assign arm_clr_n = rst_fb_n & pumps_on;

    yelring_rstsync u_arm (
        .clk   (fb_clk),
        .arst_n(arm_clr_n),
        .srst_n(armed)
    );

    assign missed = armed & (capture == previous);

    // second miss in a row, registered on the next rising edge so the capture
    // has half an FB period to settle
    always_ff @(posedge fb_clk or negedge arm_clr_n) begin
        if (!arm_clr_n) begin
            first_miss <= 1'b0;
            hold       <= 1'b0;
        end else begin
            first_miss <= missed;
            hold       <= hold | (missed & first_miss);
        end
    end

    always_ff @(posedge fb_clk or negedge rst_fb_n) begin
        if (!rst_fb_n)                            hold_toggle <= 1'b0;
        else if (missed & first_miss & ~hold)     hold_toggle <= ~hold_toggle;
    end

    assign prop_ok = ~missed & ~hold;
endmodule
