// Reset test of the logic and its co-simulation wrapper
`timescale 1ns / 1ps

module reset_release_tb;

    localparam real PERIOD = 10.0;
    localparam int  STEPS = 41;

    // the kit dfrtp_1 that releases the wrapper's outputs in ngspice
    localparam real CLOCK_TO_Q = 0.35;
    localparam real RESET_TO_Q = 0.30;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        cs = 1'b1;
    logic        we = 1'b0;
    logic [5:0]  a = 6'd0;
    logic [3:0]  d = 4'd0;
    logic [3:0]  decision;
    logic        ref_q = 1'b0;
    logic [22:0] out_high;
    logic [31:0] out_low;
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
    int  magnitude_p, magnitude_n;
    string when;

    tatsensecal_cosim dut (
        .in       ({ref_q, decision, d, a, we, cs, rst_n, clk}),
        .out_high (out_high),
        .out_low  (out_low)
    );

    // split the output vector in one step, so that no process sees half of a change
    always_comb
        {ready, trim_n, trim_p, wd, ca, ra, rd, cal, write, en} = {out_high, out_low};

    always #(PERIOD / 2) clk = ~clk;

    // reference flip-flop, toggled by every clock and cleared by RST_N
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) ref_q <= #(RESET_TO_Q) 1'b0;
        else        ref_q <= #(CLOCK_TO_Q) ~ref_q;
    end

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

    // every output known, and the wrapper's outputs equal to the logic's own
    task automatic check_outputs(input string when);
        bit known;
        known = ^({out_high, out_low}) !== 1'bx;
        if (!known) unknown_outputs++;
        check(known, $sformatf("unknown output %s: %b %b %b %b %b %b %b %b %b %b",
                               when, en, write, cal, rd, ra, ca, wd, trim_p, trim_n, ready));
        check({out_high, out_low} === dut.logic_out,
              $sformatf("frozen output %s: wrapper %h, logic %h", when, {out_high, out_low}, dut.logic_out));
    endtask

    task automatic check_reset_values(input string when);
        check_outputs(when);
        check({en, write, cal, rd, ra, ca, wd, trim_p, trim_n, ready} === '0,
              $sformatf("outputs not at their reset values %s", when));
    endtask

    // calibrate after a release of RST_N, then check the codes and the gated clocks
    task automatic calibrate(input string when);
        int cycles_to_ready = 0;
        while (!ready && cycles_to_ready < 40) begin
            @(posedge clk);
            #1;
            check_outputs($sformatf("during calibration %s", when));
            check(!en && !rd, "access before READY");
            cycles_to_ready++;
        end

        check(ready, $sformatf("READY never rose %s", when));
        check(firings == 12, $sformatf("%0d firings, not 12, %s", firings, when));
        check(code_changes_in_firing == 0, "code changed while CAL was high");
        for (int index = 0; index < 4; index++) begin
            magnitude_p = trim_p[5*index +: 5];
            magnitude_n = trim_n[5*index +: 5];
            check(expected_side_p[index] ? (magnitude_p == expected_magnitude[index] && magnitude_n == 0)
                                         : (magnitude_n == expected_magnitude[index] && magnitude_p == 0),
                  $sformatf("amplifier %0d: P %0d N %0d, expected %0s %0d %s",
                            index, magnitude_p, magnitude_n, expected_side_p[index] ? "P" : "N",
                            expected_magnitude[index], when));
        end

        // after READY: accesses pass, codes and sequencer stay still
        @(negedge clk);
        cs = 1'b1;
        we = 1'b0;
        a = 6'b101101;
        @(posedge clk);
        #1;
        check_outputs($sformatf("in the first read %s", when));
        check(en && rd && ra == 4'b1011 && ca == 2'b01, $sformatf("read after READY %s", when));
        check(dut.u_logic.cal_clk == 1'b0, "calibration clock still running");
        repeat (3) @(posedge clk);
        #(PERIOD / 2 + 1);
        check(dut.u_logic.cal_clk == 1'b0, "calibration clock high in a gated cycle");
    endtask

    initial begin
        decision = 4'b0000;

        // release of RST_N swept across a rising edge
        for (int step = 0; step < STEPS; step++) begin
            release_offset = -1.0 + 2.0 * step / (STEPS - 1);

            // assert reset away from any edge, check every output at once
            @(negedge clk);
            #1 rst_n = 1'b0;
            #1;
            check_reset_values("during reset");
            firings = 0;
            code_changes_in_firing = 0;

            // release within a nanosecond of a rising edge
            @(posedge clk);
            repeat (2) @(posedge clk);
            #(PERIOD + release_offset);
            rst_n = 1'b1;
            calibrate($sformatf("(release %0.2f ns)", release_offset));
        end

        // RST_N falling in the middle of a read or a write, with the reference
        // flip-flop's output high (it is cleared) and low (it stays still)
        for (int ref_level = 0; ref_level < 2; ref_level++) begin
            for (int writing = 0; writing < 2; writing++) begin
                when = $sformatf("(reset in a %0s, reference flip-flop %0d)",
                                 writing ? "write" : "read", ref_level);

                @(negedge clk);
                cs = 1'b1;
                we = writing;
                a = 6'b110110;
                d = 4'b1010;
                do begin
                    @(posedge clk);
                    #(CLOCK_TO_Q + 0.5);
                end while (ref_q != ref_level);

                // access under way, half-way to the falling edge
                #(PERIOD / 4 - CLOCK_TO_Q - 0.5);
                check_outputs($sformatf("before reset %s", when));
                check(en && ready && write == writing && rd == !writing && ra == 4'b1101 && ca == 2'b10,
                      $sformatf("access not under way %s", when));
                rst_n = 1'b0;
                #1;
                check_reset_values($sformatf("1 ns into reset %s", when));
                firings = 0;
                code_changes_in_firing = 0;

                // three cycles of reset, accesses still requested at the pins
                repeat (3) begin
                    @(posedge clk);
                    #1;
                    check_reset_values($sformatf("at an edge in reset %s", when));
                    @(negedge clk);
                    #1;
                    check_reset_values($sformatf("at a falling edge in reset %s", when));
                end
                rst_n = 1'b1;
                calibrate(when);
            end
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures == 0) $display("LOGIC TEST PASS (%0d release times, 4 resets in an access)", STEPS);
        else               $display("LOGIC TEST FAIL (%0d failures)", failures);
        $finish;
    end

    initial begin
        #((STEPS + 4) * 60 * PERIOD);
        $display("LOGIC TEST FAIL (watchdog)");
        $finish;
    end

endmodule
