// yelring_lockdet: the REF-domain counting window shared by the band search and
// the lock detector. While `run` is high it closes a window every 16 REF cycles,
// back to back, and reports for that window:
//   cnt        FB rising edges in it (REF edges are 16 by construction);
//   updn       UP or DN seen high at a REF falling edge in it;
//   above_any / below_any   ABOVE / BELOW seen in any of its cycles;
//   above_all / below_all   ABOVE / BELOW in every one of its cycles.
// `done` is a one-cycle pulse with the figures valid beside it. `run` low
// restarts the window and takes a fresh base count.
module yelring_lockdet #(
    parameter int CW = 8
) (
    input  logic          clk,        // REF
    input  logic          rst_n,      // REF-domain reset
    input  logic          run,
    input  logic [CW-1:0] fb_cnt,     // free-running FB edge count, REF domain
    input  logic          up_f,       // UP sampled at REF's falling edge
    input  logic          dn_f,       // DN sampled at REF's falling edge
    input  logic          above,      // synchronised ABOVE
    input  logic          below,      // synchronised BELOW
    output logic          done,
    output logic [CW-1:0] cnt,
    output logic          updn,
    output logic          above_any,
    output logic          below_any,
    output logic          above_all,
    output logic          below_all
);
    logic [3:0]    ph;       // cycle within the window, 0..15
    logic [CW-1:0] base;     // FB count at the window's start
    logic          a_updn, a_aany, a_bany, a_aall, a_ball;   // accumulators

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ph        <= '0;
            base      <= '0;
            a_updn    <= 1'b0;
            a_aany    <= 1'b0;
            a_bany    <= 1'b0;
            a_aall    <= 1'b1;
            a_ball    <= 1'b1;
            done      <= 1'b0;
            cnt       <= '0;
            updn      <= 1'b0;
            above_any <= 1'b0;
            below_any <= 1'b0;
            above_all <= 1'b0;
            below_all <= 1'b0;
        end else if (!run) begin
            ph     <= '0;
            base   <= fb_cnt;
            a_updn <= 1'b0;
            a_aany <= 1'b0;
            a_bany <= 1'b0;
            a_aall <= 1'b1;
            a_ball <= 1'b1;
            done   <= 1'b0;
        end else begin
            ph <= ph + 1'b1;
            if (ph == 4'd15) begin
                // Window closes: report it and start the next one from here.
                done      <= 1'b1;
                cnt       <= fb_cnt - base;
                base      <= fb_cnt;
                updn      <= a_updn | up_f | dn_f;
                above_any <= a_aany | above;
                below_any <= a_bany | below;
                above_all <= a_aall & above;
                below_all <= a_ball & below;
                a_updn    <= 1'b0;
                a_aany    <= 1'b0;
                a_bany    <= 1'b0;
                a_aall    <= 1'b1;
                a_ball    <= 1'b1;
            end else begin
                done   <= 1'b0;
                a_updn <= a_updn | up_f | dn_f;
                a_aany <= a_aany | above;
                a_bany <= a_bany | below;
                a_aall <= a_aall & above;
                a_ball <= a_ball & below;
            end
        end
    end
endmodule
