// Reset-release sweep of the logic
`timescale 1ns / 1ps

module reset_release_tb;

    localparam real PERIOD = 10.0;
    localparam int  STEPS = 41;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        cs = 1'b1;
    logic        we = 1'b0;
    logic [5:0]  a = 6'd0;
    logic [3:0]  d = 4'd0;
    logic [3:0]  decision;
    logic        en, write, cal, rd, ready;
    logic [3:0]  ra, wd;
    logic [1:0]  ca;
    logic [19:0] trim_p, trim_n;

    // offsets of the four amplifiers in trim steps; the last is beyond the range
    real offset [4] = '{7.3, -12.6, 0.4, -33.0};
    int  expected_side_p [4] = '{1, 0, 1, 0};
    int  expected_magnitude [4] = '{7, 12, 0, 31};

    int  failures = 0;
    int  unknown_outputs = 0;
    int  firings;
    int  code_changes_in_firing;
    real release_offset;
    int  cycles_to_ready;
    int  magnitude_p, magnitude_n;

    tatsensecal_logic dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // behavioural amplifiers: a unit on the P side cancels one step of positive offset
    function automatic logic amplifier(int index);
        int magnitude_p = trim_p[5*index +: 5];
        int magnitude_n = trim_n[5*index +: 5];
        return (offset[index] - magnitude_p + magnitude_n) > 0.0;
    endfunction

    always @(posedge cal) begin
        #(PERIOD / 4);
        for (int index = 0; index < 4; index++) decision[index] <= amplifier(index);
    end

    always @(posedge clk) if (cal) firings++;

    always @(trim_p or trim_n) if (cal && rst_n) code_changes_in_firing++;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s", message);
        end
    endtask

    task automatic check_known(input string when);
        bit known;
        known = ^({en, write, cal, rd, ra, ca, wd, trim_p, trim_n, ready}) !== 1'bx;
        if (!known) unknown_outputs++;
        check(known, $sformatf("unknown output %s: %b %b %b %b %b %b %b %b %b %b",
                               when, en, write, cal, rd, ra, ca, wd, trim_p, trim_n, ready));
    endtask

    initial begin
        decision = 4'b0000;
        for (int step = 0; step < STEPS; step++) begin
            release_offset = -1.0 + 2.0 * step / (STEPS - 1);
            cycles_to_ready = 0;

            // assert reset away from any edge, check every output at once
            @(negedge clk);
            #1 rst_n = 1'b0;
            #1;
            check_known("during reset");
            check(!ready && !cal && !en, "reset values");
            firings = 0;
            code_changes_in_firing = 0;

            // release within a nanosecond of a rising edge
            @(posedge clk);
            repeat (2) @(posedge clk);
            #(PERIOD + release_offset);
            rst_n = 1'b1;

            while (!ready && cycles_to_ready < 40) begin
                @(posedge clk);
                #1;
                check_known("during calibration");
                check(!en && !rd, "access before READY");
                cycles_to_ready++;
            end

            check(ready, $sformatf("READY never rose (release %0.2f ns)", release_offset));
            check(firings == 12, $sformatf("%0d firings, not 12", firings));
            check(code_changes_in_firing == 0, "code changed while CAL was high");
            for (int index = 0; index < 4; index++) begin
                magnitude_p = trim_p[5*index +: 5];
                magnitude_n = trim_n[5*index +: 5];
                // a zero code has no side to compare
                check(expected_side_p[index] ? (magnitude_p == expected_magnitude[index] && magnitude_n == 0)
                                             : (magnitude_n == expected_magnitude[index] && magnitude_p == 0),
                      $sformatf("amplifier %0d: P %0d N %0d, expected %0s %0d (release %0.2f ns)",
                                index, magnitude_p, magnitude_n, expected_side_p[index] ? "P" : "N",
                                expected_magnitude[index], release_offset));
            end

            // after READY: accesses pass, codes and sequencer stay still
            @(negedge clk);
            cs = 1'b1;
            we = 1'b0;
            a = 6'b101101;
            @(posedge clk);
            #1;
            check(en && rd && ra == 4'b1011 && ca == 2'b01, "read after READY");
            check(dut.cal_clk == 1'b0, "calibration clock still running");
            repeat (3) @(posedge clk);
            #(PERIOD / 2 + 1);
            check(dut.cal_clk == 1'b0, "calibration clock high in a gated cycle");
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures == 0) $display("LOGIC TEST PASS (%0d release times)", STEPS);
        else               $display("LOGIC TEST FAIL (%0d failures)", failures);
        $finish;
    end

    initial begin
        #(STEPS * 60 * PERIOD);
        $display("LOGIC TEST FAIL (watchdog)");
        $finish;
    end

endmodule
