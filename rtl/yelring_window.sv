module yelring_window #(
    parameter int W = 8
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         run,
    input  logic         long_window,
    input  logic [W-1:0] fb_count,
    input  logic         wide,
    input  logic         above,
    input  logic         below,
    output logic         done,
    output logic [W-1:0] count,
    output logic         wide_seen,
    output logic         above_any,
    output logic         below_any,
    output logic         above_all,
    output logic         below_all
);
    logic [5:0]   cycle, last_cycle;
    logic [W-1:0] base;
    logic         acc_wide, acc_above_any, acc_below_any, acc_above_all, acc_below_all;
    logic         closing;

    assign last_cycle = long_window ? 6'd63 : 6'd15;
    assign closing    = (cycle == last_cycle);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle         <= '0;
            base          <= '0;
            acc_wide      <= 1'b0;
            acc_above_any <= 1'b0;
            acc_below_any <= 1'b0;
            acc_above_all <= 1'b1;
            acc_below_all <= 1'b1;
            done          <= 1'b0;
            count         <= '0;
            wide_seen     <= 1'b0;
            above_any     <= 1'b0;
            below_any     <= 1'b0;
            above_all     <= 1'b0;
            below_all     <= 1'b0;
        end else if (!run) begin
            cycle         <= '0;
            base          <= fb_count;
            acc_wide      <= 1'b0;
            acc_above_any <= 1'b0;
            acc_below_any <= 1'b0;
            acc_above_all <= 1'b1;
            acc_below_all <= 1'b1;
            done          <= 1'b0;
        end else if (closing) begin
            cycle         <= '0;
            base          <= fb_count;
            done          <= 1'b1;
            count         <= fb_count - base;
            wide_seen     <= acc_wide | wide;
            above_any     <= acc_above_any | above;
            below_any     <= acc_below_any | below;
            above_all     <= acc_above_all & above;
            below_all     <= acc_below_all & below;
            acc_wide      <= 1'b0;
            acc_above_any <= 1'b0;
            acc_below_any <= 1'b0;
            acc_above_all <= 1'b1;
            acc_below_all <= 1'b1;
        end else begin
            cycle         <= cycle + 1'b1;
            done          <= 1'b0;
            acc_wide      <= acc_wide | wide;
            acc_above_any <= acc_above_any | above;
            acc_below_any <= acc_below_any | below;
            acc_above_all <= acc_above_all & above;
            acc_below_all <= acc_below_all & below;
        end
    end
endmodule
