// yelring_refloss: reference-loss detector, clocked from FB (architecture,
// Logic; design review R11, R12; second review, case 2).
//
// REF side: a three-bit Gray count of REF rising edges (a registered Gray copy
// of a binary count).
// FB side: the count is captured on FB's falling edge (in lock that edge lies
// half an FB period away from REF's rising edge, where the count changes).
// The capture flops `c` are the only flops that sample the REF count, so every
// decision below is made from one consistent reading: a Gray reading taken
// across an edge is either the old or the new count, never a third value.
//
//   nochg : the latest capture equals the one before: no REF edge in the last
//           FB interval. Tri-states cp_prop at once (combinational from the
//           capture registers); released by the next capture that changes.
//   hold  : two such captures in a row, registered on the FB rising edge that
//           follows the second (half an FB period for the capture to resolve).
//           Tri-states cp_int, drops LOCK and raises LOR; sticky until the
//           sequencer disarms the detector (pumps_on low), which clears it.
//   lor   : sticky loss-of-reference flag, set with hold, cleared only by reset.
//
// Two REF edges between captures read as a change (count + 2), which the
// one-bit toggle of the first plan read as none (second review, case 2); a
// hold needs two FB intervals in a row with no REF edge, i.e. FB above twice
// the reference. The count has three bits, not two: with two, an FB interval
// holding four REF edges (FB stalled for four reference periods) read as none
// (cocotb case test_case2_two_then_none, first run); with three, up to seven
// edges an interval read as a change. There is no DN-level test (R11).
//
// Timing (R12): with the last REF rising edge at t0 and FB in lock, the
// capture at t0 + T/2 sees the last change; DN sticks at the FB rising edge
// near t0 + T and slows the ring by alpha while cp_prop is on; the capture at
// t0 + T + T/(2(1-alpha)) tri-states cp_prop; the next capture, one FB period
// later, is registered half a period after it: hold and LOR at 3.27 reference
// periods at alpha = 0.35 and 50 % FB duty (budget 3.5, specification 4). A
// last rising edge that comes early, just after a capture, is seen one capture
// later: up to 3.55 periods in the cocotb cases test_ref_loss_* (early_rise_3).
// hold, int_en, LOCK and LOR come from registers and cannot glitch; cp_prop's
// enable is a compare of two registers clocked together and may glitch for a
// gate delay at FB's falling edge when both change, i.e. in lock, half a
// period away from the PFD's pulses, while both pumps are idle.
module yelring_refloss (
    input  logic ref_clk,
    input  logic rst_ref_n,  // REF-domain reset
    input  logic fb_clk,
    input  logic rst_fb_n,   // FB-domain reset
    input  logic pumps_on,   // REF-domain register: the sequencer wants both pumps on; arms the detector
    output logic prop_ok,    // 0: cp_prop must be tri-stated
    output logic hold_q,     // 1: both pumps tri-stated, LOCK off (register)
    output logic lor         // sticky loss-of-reference flag (register)
);
    // ---- REF domain: Gray count of REF rising edges ----
    logic [2:0] rb, rb_next, rg;   // binary count; its Gray copy, the only crossing signal
    assign rb_next = rb + 1'b1;
    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            rb <= '0;
            rg <= '0;
        end else begin
            rb <= rb_next;
            rg <= rb_next ^ (rb_next >> 1);
        end
    end

    // ---- FB domain ----
    logic [2:0] c, p;        // capture on FB falling edge, and the capture before it
    always_ff @(negedge fb_clk or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            c <= '0;
            p <= '0;
        end else begin
            c <= rg;
            p <= c;
        end
    end

    // Arming: pumps_on crosses into the FB domain through a reset-style
    // synchroniser; dropping pumps_on clears the arm and the hold at once,
    // with or without FB edges (the ring may be parked then).
    logic arm_clr_n;
    logic arm;
    assign arm_clr_n = rst_fb_n & pumps_on;

    yelring_rstsync u_arm (
        .clk   (fb_clk),
        .arst_n(arm_clr_n),
        .srst_n(arm)
    );

    logic nochg, m1, lor_q;
    assign nochg = arm & (c == p);

    always_ff @(posedge fb_clk or negedge arm_clr_n) begin
        if (!arm_clr_n) begin
            m1     <= 1'b0;
            hold_q <= 1'b0;
        end else begin
            m1     <= nochg;                      // this capture saw no REF edge
            hold_q <= hold_q | (nochg & m1);      // ... and the one before neither
        end
    end

    always_ff @(posedge fb_clk or negedge rst_fb_n) begin
        if (!rst_fb_n) lor_q <= 1'b0;
        else           lor_q <= lor_q | (nochg & m1);
    end

    assign prop_ok = ~nochg & ~hold_q;
    assign lor     = lor_q;
endmodule
