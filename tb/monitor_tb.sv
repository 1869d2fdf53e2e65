`timescale 1ns / 1fs

module monitor_tb;
    localparam real REF_HALF_NS = 10.0;

    real mon_ns, mon_start;
    int  m, phases, phase;
    bit  mon_on;
    int  mon_run;

    logic        ref_clk = 1'b0, mon_clk = 1'b0;
    logic        rst_ref_n = 1'b1, mon_clr_n = 1'b1, request = 1'b0;
    logic [5:0]  ref_divider = '0;
    logic        served, stuck, wrong, band_wrong, ref_dead;
    logic [11:0] count;

    yelring_monitor dut (
        .ref_clk   (ref_clk),
        .rst_ref_n (rst_ref_n),
        .mon_clk   (mon_clk),
        .mon_clr_n (mon_clr_n),
        .request   (request),
        .m_use     (m[3:0]),
        .above     (1'b0),
        .below     (1'b0),
        .wrong_band(1'b0),
        .ref_beat  (ref_divider[5]),
        .served    (served),
        .count     (count),
        .stuck     (stuck),
        .wrong     (wrong),
        .band_wrong(band_wrong),
        .ref_dead  (ref_dead)
    );

    always #(REF_HALF_NS) ref_clk = ~ref_clk;

    always @(posedge ref_clk) ref_divider <= ref_divider + 1'b1;

    // MON edges at absolute times, so the period does not drift by rounding
    initial forever begin
        longint k;
        int     run;
        wait (mon_on);
        run = mon_run;
        k = 0;
        while (mon_on && run == mon_run) begin
            k++;
            #(mon_start + k * mon_ns / 2.0 - $realtime);
            if (mon_on && run == mon_run) mon_clk = ~mon_clk;
        end
    end

    initial begin
        int waited;
        if (!$value$plusargs("mon_ns=%f", mon_ns) || !$value$plusargs("m=%d", m)
            || !$value$plusargs("phases=%d", phases) || mon_ns <= 0.0 || phases < 1) begin
            $display("error: +mon_ns, +m and +phases are needed");
            $finish(0);
        end

        // both resets fall after time zero, so their edges are seen
        #1 rst_ref_n = 1'b0;
        repeat (3) @(posedge ref_clk);
        rst_ref_n = 1'b1;

        for (phase = 0; phase < phases; phase++) begin
            // MON restarted at this phase against REF's rise
            mon_on    = 1'b0;
            mon_clr_n = 1'b0;
            mon_clk   = 1'b0;
            repeat (2 + $rtoi(mon_ns / 20.0)) @(posedge ref_clk);
            mon_run++;
            mon_start = $realtime + mon_ns * phase / phases;
            mon_on    = 1'b1;
            #(mon_ns * phase / phases + 1.0);
            mon_clr_n = 1'b1;
            repeat (8) @(posedge ref_clk);

            request = ~request;
            waited  = 0;
            while (served !== request && waited < 400) begin
                @(posedge ref_clk);
                waited++;
            end
            if (served !== request) begin
                $display("error: phase %0d: no window served in 400 reference cycles", phase);
                $finish(0);
            end
            $display("phase %0d count %0d wrong %0d stuck %0d", phase, count, wrong, stuck);
        end
        $display("done %0d", phases);
        $finish(0);
    end
endmodule
