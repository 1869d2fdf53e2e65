module yelring_refloss #(
    parameter int SEARCH_MISSES = 6,  // blank FB intervals in a row that read as a miss with the
                                      // pumps off: FB up to 6x REF, band 15 at N = 12 is 3.2x at ff
    parameter int RUN_BLOCK     = 2   // FB intervals a block: two without a blank only below 2x
) (
    input  logic ref_clk,
    input  logic rst_ref_n,
    input  logic fb_clk,
    input  logic rst_fb_n,
    input  logic div_run,
    input  logic pumps_on,
    output logic prop_ok,
    output logic hold,
    output logic hold_toggle
);
    logic [2:0] ref_binary, ref_binary_next, ref_gray;
    logic [2:0] capture, previous;
    logic       arm_clr_n, armed, missed, first_miss;
    logic       run_clr_n, run_armed, run_learn, blank, blank_learn, started, ended, search_miss, hold_set;
    logic       any_blank, any_end;
    logic [3:0] blanks, run_max, run_last, longest, limit;
    logic [3:0] block;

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

    // watched while the dividers run; dropping div_run clears the hold with or
    // without FB edges
    assign run_clr_n = rst_fb_n & div_run;
    assign arm_clr_n = rst_fb_n & pumps_on;

    yelring_rstsync u_run (
        .clk   (fb_clk),
        .arst_n(run_clr_n),
        .srst_n(run_armed)
    );

    yelring_rstsync u_arm (
        .clk   (fb_clk),
        .arst_n(arm_clr_n),
        .srst_n(armed)
    );

    assign blank  = run_armed & (capture == previous);
    assign missed = armed & blank;

    // a falling-edge copy of run_armed, so the learning below sees no half-period path
    always_ff @(negedge fb_clk or negedge run_clr_n) begin
        if (!run_clr_n) run_learn <= 1'b0;
        else            run_learn <= run_armed;
    end

    assign blank_learn = run_learn & (capture == previous);

    // with the pumps off the trial band's FB can run several times faster than
    // REF, so a miss is a run of blank intervals longer than the band's own runs
    // allow: twice the longest of the last two blocks plus two, at most
    // SEARCH_MISSES, which also holds until a block has shown a run. a block with
    // no blank interval is a band slower than REF, where two in a row are a miss
    assign ended   = started & ~blank_learn & (blanks != '0);
    assign longest = (run_max > run_last) ? run_max : run_last;
    assign limit   = (longest >= 4'((SEARCH_MISSES - 1) / 2)) ? 4'(SEARCH_MISSES) :
                     {longest[2:0], 1'b0} + 4'd2;

    // learned on the falling edge, from the interval captured one edge before, so
    // that the comparison has a whole FB period to settle. the run under way when
    // the dividers start is not learned: its start is unseen
    always_ff @(negedge fb_clk or negedge run_clr_n) begin
        if (!run_clr_n) begin
            started     <= 1'b0;
            blanks      <= '0;
            block       <= '0;
            run_max     <= '0;
            any_blank   <= 1'b0;
            any_end     <= 1'b0;
            run_last    <= 4'(SEARCH_MISSES);
            search_miss <= 1'b0;
        end else if (run_learn) begin
            if (!blank_learn)          started <= 1'b1;
            if (!blank_learn)          blanks  <= '0;
            else if (blanks != 4'd15)  blanks  <= blanks + 1'b1;
            search_miss <= blank_learn & ~armed & (blanks >= limit - 1'b1);

            if (block == 4'(RUN_BLOCK - 1)) begin
                block     <= '0;
                run_max   <= '0;
                any_blank <= 1'b0;
                any_end   <= 1'b0;
                if (any_end || ended)
                    run_last <= (ended && blanks > run_max) ? blanks : run_max;
                else if (!any_blank && !blank_learn)
                    run_last <= '0;
            end else begin
                block     <= block + 1'b1;
                any_blank <= any_blank | blank_learn;
                any_end   <= any_end | ended;
                if (ended && blanks > run_max) run_max <= blanks;
            end
        end else begin
            search_miss <= 1'b0;
        end
    end

    // with the pumps on, the second miss in a row; registered on the next rising
    // edge so the capture has half an FB period to settle
    assign hold_set = (missed & first_miss) | search_miss;

    always_ff @(posedge fb_clk or negedge arm_clr_n) begin
        if (!arm_clr_n) first_miss <= 1'b0;
        else            first_miss <= missed;
    end

    always_ff @(posedge fb_clk or negedge run_clr_n) begin
        if (!run_clr_n) hold <= 1'b0;
        else            hold <= hold | hold_set;
    end

    always_ff @(posedge fb_clk or negedge rst_fb_n) begin
        if (!rst_fb_n)              hold_toggle <= 1'b0;
        else if (hold_set & ~hold)  hold_toggle <= ~hold_toggle;
    end

    assign prop_ok = ~missed & ~hold;
endmodule
