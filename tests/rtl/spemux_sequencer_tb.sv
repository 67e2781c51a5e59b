// Spemux sequencer testbench

`timescale 1ns / 1ps

module spemux_sequencer_tb #(
    parameter real PERIOD = 400.0,
    parameter int  SLOTS  = 8
);

    localparam int  LAST = SLOTS - 1;
    localparam real SLOT = PERIOD / 2;

    // Minimum HOLD spacing
    // Sixteen slots keep the 400 ns of tracking at either CLK rate (4.8 us at
    // 2.5 MHz, 2.6 us at 5 MHz). Eight slots keep eight periods, which leaves
    // a single period of tracking at 5 MHz.
    localparam real SPACING = SLOTS == 16 ? 3 * PERIOD + SLOTS * SLOT + 400.0 : 8 * PERIOD;

    logic             clk   = 1'b0;
    logic             hold  = 1'b0;
    logic             reset = 1'b0;
    logic             sample;
    logic [SLOTS-1:0] read;
    logic             busy;
    logic             first;
    logic [SLOTS-1:0] boost;

    spemux_sequencer #(.SLOTS(SLOTS)) dut (
        .clk    (clk),
        .hold   (hold),
        .reset  (reset),
        .sample (sample),
        .read   (read),
        .busy   (busy),
        .first  (first),
        .boost  (boost)
    );

    always #(PERIOD / 2) clk = ~clk;

    int  failures          = 0;
    int  outside_failures  = 0;
    bit  outside_pin_rules = 1'b0;
    int  unknown_outputs   = 0;
    int  checks            = 0;
    bit  reset_applied     = 1'b0;

    int  samples_taken    = 0;
    int  frames_started   = 0;
    int  frames_completed = 0;
    int  next_slot        = 0;
    int  next_boost       = 0;
    logic [SLOTS-1:0] boosted = '0;
    real last_latency     = 0.0;

    real clk_edge_time    = -1.0;
    real hold_rise_time   = -1.0;
    real sample_fall_time = -1.0;
    real read_rise_time [SLOTS];
    real read_fall_time [SLOTS];
    real boost_rise_time [SLOTS];

    logic             previous_sample;
    logic [SLOTS-1:0] previous_read;
    logic [SLOTS-1:0] previous_boost;

    // Record input edges
    always @(clk)          clk_edge_time  = $realtime;
    always @(posedge hold) hold_rise_time = $realtime;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition && outside_pin_rules) begin
            outside_failures++;
            $display("[%t] FAIL outside the pin rules: %s", $realtime, message);
        end else if (!condition) begin
            failures++;
            $display("[%t] FAIL: %s", $realtime, message);
        end
    endtask

    task automatic check_known(input string where);
        checks++;
        // Use a reduction here because Icarus 13 gives $isunknown of a
        // concatenation as 1 even when every bit is known.
        if ((^{sample, busy, first, read, boost}) === 1'bx) begin
            unknown_outputs++;
            $display("[%t] FAIL: unknown output at %s (sample %b busy %b first %b read %b boost %b)",
                     $realtime, where, sample, busy, first, read, boost);
        end
    endtask

    // Check levels and edges after every output change
    // The check runs 1 ps after the change, once every process of that time
    // step has run, so the change time is compared with the recorded edges.
    always @(sample or busy or first or read or boost) begin
        real change_time;

        change_time = $realtime;
        #0.001;
        if (reset_applied) begin
            check_known("output change");

            check($countones(read) <= 1, "more than one read enable is high");
            check(!(sample && read != '0), "a read enable is high while sampling");
            check(first == read[0], "first differs from slot 0");
            check(busy == !sample, "busy differs from the hold state");
            check($countones(boost) <= 2, $sformatf("boost enables %b high together", boost));
            check($countones(boost) < 2 || (boost & (boost >> 1)) != '0,
                  $sformatf("boost enables %b of cells that are not neighbours", boost));
            check((read & ~boost) == '0, $sformatf("read %b with boost %b reads a cell at idle current", read, boost));
            check(!(sample && boost != '0), "a boost enable is high while sampling");

            // Count the sampling edge
            if (previous_sample && !sample) begin
                samples_taken++;
                boosted = '0;
                sample_fall_time = change_time;
                check(change_time == hold_rise_time, "sample fell without a HOLD edge");
                check(next_slot == 0, "sample fell during a frame");
            end

            // Close ending slots
            for (int i = 0; i < SLOTS; i++)
                if (previous_read[i] && !read[i]) begin
                    read_fall_time[i] = change_time;
                    check(!boost[i], $sformatf("boost(%0d) stayed high after slot %0d", i, i));
                    if (!reset) begin
                        check(change_time == clk_edge_time, $sformatf("slot %0d ended off a CLK edge", i));
                        check(change_time - read_rise_time[i] == PERIOD / 2,
                              $sformatf("slot %0d lasted %0.3f ns", i, change_time - read_rise_time[i]));
                    end
                    if (i == LAST) begin
                        frames_completed++;
                        next_slot = 0;
                        next_boost = 0;
                        check(sample, $sformatf("cells stayed in hold after slot %0d", LAST));
                        check(boosted == '1, $sformatf("boost enables %b rose in a full frame", boosted));
                    end
                end

            // Return to track
            if (!previous_sample && sample) begin
                check(reset || read_fall_time[LAST] == change_time,
                      $sformatf("sample rose before the end of slot %0d", LAST));
                if (reset) begin
                    next_slot  = 0;
                    next_boost = 0;
                end
            end

            // Open starting slots
            for (int i = 0; i < SLOTS; i++)
                if (!previous_read[i] && read[i]) begin
                    read_rise_time[i] = change_time;
                    check(change_time == clk_edge_time, $sformatf("slot %0d started off a CLK edge", i));
                    check(clk == (i % 2 == 0),
                          $sformatf("slot %0d started on the wrong CLK edge", i));
                    check(i == next_slot, $sformatf("slot %0d started where slot %0d was due", i, next_slot));
                    check(boost[i] && change_time - boost_rise_time[i] == SLOT,
                          $sformatf("slot %0d started without boost(%0d) raised one slot ahead", i, i));
                    if (i == 0) begin
                        frames_started++;
                        last_latency = change_time - sample_fall_time;
                        check(last_latency >= 2 * PERIOD && last_latency <= 3 * PERIOD,
                              $sformatf("slot 0 started %0.3f ns after HOLD", last_latency));
                    end else begin
                        check(read_fall_time[i - 1] == change_time,
                              $sformatf("slot %0d did not follow slot %0d", i, i - 1));
                    end
                    next_slot = i + 1;
                end

            // Raise full current one slot ahead
            // boost(0) has no slot before it and rises with the falling edge
            // that sets the first walking-one flop, half a period ahead.
            for (int i = 0; i < SLOTS; i++)
                if (!previous_boost[i] && boost[i]) begin
                    boost_rise_time[i] = change_time;
                    check(change_time == clk_edge_time, $sformatf("boost(%0d) rose off a CLK edge", i));
                    check(clk == (i % 2 == 1), $sformatf("boost(%0d) rose on the wrong CLK edge", i));
                    check(i == next_boost, $sformatf("boost(%0d) rose where boost(%0d) was due", i, next_boost));
                    check(!boosted[i], $sformatf("boost(%0d) rose twice in one frame", i));
                    if (i == 0)
                        check(!sample && read == '0, "boost(0) rose outside a frame or inside a slot");
                    else
                        check(read[i - 1] && read_rise_time[i - 1] == change_time,
                              $sformatf("boost(%0d) did not rise with slot %0d", i, i - 1));
                    boosted[i] = 1'b1;
                    next_boost = i + 1;
                end

            // Return to idle current as each slot ends
            for (int i = 0; i < SLOTS; i++)
                if (previous_boost[i] && !boost[i] && !reset)
                    check(!read[i] && read_fall_time[i] == change_time,
                          $sformatf("boost(%0d) fell outside the end of slot %0d", i, i));
        end
        previous_sample = sample;
        previous_read   = read;
        previous_boost  = boost;
    end

    // Check the idle state
    task automatic check_idle(input string where);
        check_known(where);
        check(sample == 1'b1, $sformatf("cells not tracking %s", where));
        check(busy == 1'b0, $sformatf("busy high %s", where));
        check(read == '0, $sformatf("read enable high %s", where));
        check(first == 1'b0, $sformatf("first high %s", where));
        check(boost == '0, $sformatf("boost enable high %s", where));
    endtask

    // Count samples and frames over one case
    int samples_before;
    int started_before;
    int frames_before;

    task automatic begin_case(input string name);
        $display("[%t] case: %s", $realtime, name);
        samples_before = samples_taken;
        started_before = frames_started;
        frames_before  = frames_completed;
    endtask

    task automatic end_case(input int frames, input string name);
        check_idle($sformatf("after %s", name));
        check(samples_taken - samples_before == frames,
              $sformatf("%s sampled %0d times, expected %0d", name, samples_taken - samples_before, frames));
        check(frames_completed - frames_before == frames,
              $sformatf("%s ran %0d frames, expected %0d", name, frames_completed - frames_before, frames));
    endtask

    task automatic pulse_hold(input real width);
        hold = 1'b1;
        #(width);
        hold = 1'b0;
    endtask

    // Pulse HOLD and wait out the minimum spacing
    task automatic hold_case(input real width, input string name);
        begin_case(name);
        fork
            pulse_hold(width);
            #(SPACING);
        join
        end_case(1, name);
    endtask

    // Run frames at the minimum spacing from one CLK phase
    task automatic spacing_case(input real offset, input bit late, input string name);
        begin_case(name);
        @(posedge clk);
        #(offset);
        repeat (2) begin
            check_idle("before a spaced HOLD edge");
            pulse_hold(50.0);
            #(SPACING - 50.0);
            check(late == (last_latency > 2.5 * PERIOD),
                  $sformatf("%s gave a latency of %0.3f ns", name, last_latency));
        end
        end_case(2, name);
    endtask

    initial begin
        $timeformat(-6, 3, " us", 10);
        $display("[%t] spemux_sequencer test starts, %0d slots, CLK period %0.1f ns", $realtime, SLOTS, PERIOD);

        // Apply reset
        #10.0 reset = 1'b1;
        #1.0;
        reset_applied   = 1'b1;
        previous_sample = sample;
        previous_read   = read;
        previous_boost  = boost;
        check_idle("in reset");
        #989.0 reset = 1'b0;
        #1.0;
        check_idle("after reset");
        #530.0;

        // Vary the HOLD width
        hold_case(50.0, "HOLD pulse of 50 ns");
        hold_case(300.0, "HOLD pulse of 300 ns");
        hold_case(3 * PERIOD, "HOLD pulse of three periods");

        // Pulse HOLD during a frame
        begin_case("HOLD edge during a frame");
        fork
            pulse_hold(50.0);
            #(1.5 * PERIOD) pulse_hold(100.0);
            #(3.75 * PERIOD) pulse_hold(100.0);
            #(SPACING);
        join
        end_case(1, "HOLD edge during a frame");

        // Leave HOLD high after a frame
        begin_case("HOLD level left high after a frame");
        hold = 1'b1;
        #(SPACING);
        check(hold && sample, "cells not tracking with HOLD still high");
        #(2 * PERIOD);
        hold = 1'b0;
        #(PERIOD);
        end_case(1, "HOLD level left high after a frame");

        // Reset mid-frame with HOLD high
        begin_case("RESET in slot 3 with HOLD high");
        hold = 1'b1;
        fork
            @(posedge read[3]);
            #(SPACING);
        join_any
        disable fork;
        check(read[3], "slot 3 never started");
        #50.0 reset = 1'b1;
        #1.0;
        check_idle("in a mid-frame reset");
        #99.0 reset = 1'b0;
        #1.0;
        check_idle("after a mid-frame reset");
        #(SPACING);
        check(hold, "HOLD fell during the stale-level wait");
        check_idle("with a stale HOLD level");
        check(samples_taken - samples_before == 1, "the reset frame did not sample exactly once");
        check(frames_started - started_before == 1, "the stale HOLD level started a frame");
        check(frames_completed == frames_before, $sformatf("the reset frame reached slot %0d", LAST));
        hold = 1'b0;
        #(PERIOD);
        hold_case(50.0, "new HOLD edge after RESET");

        // Space HOLD edges at the minimum
        spacing_case(PERIOD - 1.0, 1'b0, $sformatf("HOLD at %0.1f us spacing, 1 ns before a rising CLK edge", SPACING / 1e3));
        spacing_case(1.0, 1'b1, $sformatf("HOLD at %0.1f us spacing, 1 ns after a rising CLK edge", SPACING / 1e3));
        spacing_case(PERIOD / 2 - 1.0, 1'b1, $sformatf("HOLD at %0.1f us spacing, 1 ns before a falling CLK edge", SPACING / 1e3));
        spacing_case(PERIOD / 2 + 1.0, 1'b0, $sformatf("HOLD at %0.1f us spacing, 1 ns after a falling CLK edge", SPACING / 1e3));

        // Alternate late and early HOLD edges
        // Every second edge comes 2 ns inside the minimum spacing, 1 ns before
        // the first rising edge after a late frame ends. It must find the
        // frame clear released and the synchroniser empty. The case breaks
        // the pin rules, so its failures are counted apart and gate nothing.
        outside_pin_rules = 1'b1;
        begin_case("HOLD 1 ns after, then 1 ns before, a rising CLK edge");
        $display("[%t] this case is outside the pin rules (HOLD edges 2 ns inside the %0.1f us minimum spacing) and is listed apart",
                 $realtime, SPACING / 1e3);
        @(posedge clk);
        #1.0;
        repeat (2) begin
            check_idle("before a late HOLD edge");
            pulse_hold(50.0);
            #(SPACING - 52.0);
            check_idle("before an early HOLD edge");
            pulse_hold(50.0);
            #(SPACING - 48.0);
        end
        end_case(4, "HOLD 1 ns after, then 1 ns before, a rising CLK edge");
        outside_pin_rules = 1'b0;

        #(PERIOD);
        check_idle("at the end");
        $display("[%t] %0d checks, %0d samples, %0d frames", $realtime, checks, samples_taken, frames_completed);
        $display("sequencer_failures = %0d", failures);
        $display("outside_pin_rules_failures = %0d", outside_failures);
        $display("sequencer_unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
