// Spemux logic bench around the model

`timescale 1ns / 1ps

module spemux_logic_tb #(
    parameter real PERIOD = 400.0,
    parameter int  SLOTS  = 8
);

    localparam real SLOT       = PERIOD / 2;
    localparam real HELD_NS    = (3 + SLOTS / 2) * PERIOD;
    localparam real LOW_V      = 0.15;
    localparam real HIGH_V     = 0.95;
    localparam real MARGIN_V   = 100e-6;

    // Minimum HOLD spacing
    // Sixteen slots keep the 400 ns of tracking at either CLK rate (4.8 us at
    // 2.5 MHz, 2.6 us at 5 MHz). Eight slots keep eight periods.
    localparam real SPACING = SLOTS == 16 ? 3 * PERIOD + SLOTS * SLOT + 400.0 : 8 * PERIOD;

    // Input triangles at 0.08 V/us
    // Sixteen centres share the range, so their triangles are five times
    // smaller and faster, which keeps the closest channels more than ten
    // tolerances apart.
    localparam real DRIFT_V = SLOTS == 16 ? 0.005 : 0.025;
    localparam real RAMP_NS = SLOTS == 16 ? 250.0 : 1250.0;

    logic             clk   = 1'b0;
    logic             hold  = 1'b0;
    logic             reset = 1'b0;
    logic             sample;
    logic [SLOTS-1:0] read;
    logic             busy;
    logic             first;
    logic [SLOTS-1:0] boost;
    real              level [16];
    real              out;
    logic             driven;

    spemux_sequencer #(.SLOTS(SLOTS)) sequencer (
        .clk    (clk),
        .hold   (hold),
        .reset  (reset),
        .sample (sample),
        .read   (read),
        .busy   (busy),
        .first  (first),
        .boost  (boost)
    );

    spemux_model #(.CHANNELS(SLOTS)) model (
        .in0    (level[0]),
        .in1    (level[1]),
        .in2    (level[2]),
        .in3    (level[3]),
        .in4    (level[4]),
        .in5    (level[5]),
        .in6    (level[6]),
        .in7    (level[7]),
        .in8    (level[8]),
        .in9    (level[9]),
        .in10   (level[10]),
        .in11   (level[11]),
        .in12   (level[12]),
        .in13   (level[13]),
        .in14   (level[14]),
        .in15   (level[15]),
        .sample (sample),
        .read   (read),
        .out    (out),
        .driven (driven)
    );

    always #(PERIOD / 2) clk = ~clk;

    int  failures        = 0;
    int  spread_failures = 0;
    int  unknown_outputs = 0;
    int  checks          = 0;
    bit  reset_applied   = 1'b0;
    real tolerance_v;
    real spacing_v;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("[%t] FAIL: %s", $realtime, message);
        end
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Input levels
    // Each frame deals the centres to the channels in a new order, so every
    // channel moves between frames. Inside a frame each input follows its
    // own triangle at 0.08 V/us, so a cell that samples at the wrong time is
    // off by about 0.08 mV per nanosecond of error. Inputs above the slot
    // count stay at zero.
    int pattern = 0;

    function automatic real centre(input int index);
        return LOW_V + DRIFT_V + index * (HIGH_V - LOW_V - 2 * DRIFT_V) / (SLOTS - 1);
    endfunction

    function automatic real level_at(input int channel, input realtime t);
        real phase;

        phase = (t + channel * RAMP_NS / SLOTS) / RAMP_NS;
        phase = phase - $floor(phase);
        return centre((3 * channel + pattern) % SLOTS)
               + DRIFT_V * (phase < 0.5 ? 4 * phase - 1 : 3 - 4 * phase);
    endfunction

    task automatic refresh_levels;
        for (int k = 0; k < SLOTS; k++)
            level[k] = level_at(k, $realtime);
    endtask

    initial forever begin
        refresh_levels();
        #1.0;
    end

    // Deal new levels when the cells return to track
    always @(posedge sample) begin
        pattern++;
        refresh_levels();
    end

    // Record the sampling instant
    // The levels are refreshed here, in the active region of the HOLD edge,
    // so the cells see the values of that instant when sample falls.
    real     expected_v [SLOTS];
    realtime sampling_time;
    bit      sampling_pending = 1'b0;

    always @(posedge hold) begin
        refresh_levels();
        if (reset_applied && !busy && !reset) begin
            sampling_time = $realtime;
            foreach (expected_v[k]) expected_v[k] = level_at(k, $realtime);
            sampling_pending = 1'b1;
        end
    end

    // Derive the tolerance from the model parameters
    // Every fitted curve is linear between its five levels, so within the
    // fitted range its largest magnitude is at one of them.
    function automatic real largest(input real a, input real b, input real c, input real d, input real e);
        real result;

        result = magnitude(a);
        if (magnitude(b) > result) result = magnitude(b);
        if (magnitude(c) > result) result = magnitude(c);
        if (magnitude(d) > result) result = magnitude(d);
        if (magnitude(e) > result) result = magnitude(e);
        return result;
    endfunction

    task automatic derive_tolerance;
        real offset_v;
        real pedestal_v;
        real crosstalk_v;
        real second_v;
        real settle_v;
        real droop_v;
        real preset_v;
        real residual_v;
        real ends_v [2];

        offset_v    = magnitude(model.OFFSET_V);
        pedestal_v  = largest(model.PEDESTAL0_V, model.PEDESTAL1_V, model.PEDESTAL2_V,
                              model.PEDESTAL3_V, model.PEDESTAL4_V);
        crosstalk_v = largest(model.FIRST0_V, model.FIRST1_V, model.FIRST2_V,
                              model.FIRST3_V, model.FIRST4_V);
        second_v    = largest(model.SECOND0_V, model.SECOND1_V, model.SECOND2_V,
                              model.SECOND3_V, model.SECOND4_V);
        if (second_v > crosstalk_v) crosstalk_v = second_v;
        droop_v = magnitude(model.DROOP_V_PER_NS) * HELD_NS;
        check(model.LEVEL_LOW_V <= LOW_V + 1e-9 && model.LEVEL_LOW_V + 4 * model.LEVEL_STEP_V >= HIGH_V - 1e-9,
              "the model fit does not span the input range");

        // Settle from either end of the held range to either end
        ends_v[0] = LOW_V - offset_v - pedestal_v - crosstalk_v - droop_v;
        ends_v[1] = HIGH_V + offset_v + pedestal_v + crosstalk_v + droop_v;
        settle_v  = 0.0;
        foreach (ends_v[i])
            foreach (ends_v[j]) begin
                preset_v   = model.approach(ends_v[i], model.VCM + model.OFFSET_V, model.PRESET_NS,
                                            model.PRESET_RISE_V_PER_NS, model.PRESET_FALL_V_PER_NS);
                residual_v = magnitude(model.approach(preset_v, ends_v[j], SLOT - model.PRESET_NS,
                                                      model.RISE_V_PER_NS, model.FALL_V_PER_NS) - ends_v[j]);
                if (residual_v > settle_v) settle_v = residual_v;
            end

        tolerance_v = offset_v + pedestal_v + crosstalk_v + settle_v + droop_v + MARGIN_V;
        spacing_v   = centre(1) - centre(0) - 2 * DRIFT_V;
        $display("[%t] tolerance %0.4f mV: offset %0.4f, pedestal %0.4f, crosstalk %0.4f, settling %0.4f, droop %0.4f over %0.1f us, margin %0.4f",
                 $realtime, 1e3 * tolerance_v, 1e3 * offset_v, 1e3 * pedestal_v, 1e3 * crosstalk_v,
                 1e3 * settle_v, 1e3 * droop_v, HELD_NS / 1e3, 1e3 * MARGIN_V);
        $display("[%t] closest channels %0.1f mV apart at any instant", $realtime, 1e3 * spacing_v);

        // Count the spread check apart
        // The bench script adds it to the failures. It is printed on its own
        // because it judges the model's fit, not the sequencer.
        checks++;
        if (tolerance_v >= spacing_v / 10) begin
            spread_failures++;
            $display("[%t] FAIL: the tolerance cannot tell the channels apart", $realtime);
        end
    endtask

    // Check every output for unknowns
    always @(sample or read or busy or first or boost or driven)
        if (reset_applied) begin
            checks++;
            if ((^{sample, read, busy, first, boost, driven}) === 1'bx) begin
                unknown_outputs++;
                $display("[%t] FAIL: unknown output (sample %b read %b busy %b first %b boost %b driven %b)",
                         $realtime, sample, read, busy, first, boost, driven);
            end
        end

    // Watch the enables at every step
    // This check runs without delay, so an enable that opens again for zero
    // time is seen. In the cells that pulse would put a second amplifier on
    // the line for a flop delay.
    logic [SLOTS-1:0] previous_read = '0;
    int               slots_opened  = 0;
    logic [SLOTS-1:0] opened        = '0;
    realtime          read_fall_time [SLOTS];
    realtime          boost_rise_time [SLOTS];
    realtime          boost_fall_time [SLOTS];

    always @(read) begin
        if (reset_applied)
            for (int k = 0; k < SLOTS; k++) begin
                if (read[k] === 1'b1 && previous_read[k] !== 1'b1) begin
                    slots_opened++;
                    check(!opened[k], $sformatf("read(%0d) opened twice in one frame", k));
                    check(busy === 1'b1, $sformatf("read(%0d) opened outside BUSY", k));
                    check(boost[k] === 1'b1 && $realtime - boost_rise_time[k] == SLOT,
                          $sformatf("read(%0d) opened without boost(%0d) raised one slot ahead", k, k));
                    opened[k] = 1'b1;
                end
                if (read[k] !== 1'b1 && previous_read[k] === 1'b1)
                    read_fall_time[k] = $realtime;
            end
        previous_read = read;
    end

    // Watch the full-current enables at every step
    // Each enable comes from a slot flop, and the flops of one edge change
    // together, so a third enable is never high even for zero time.
    logic [SLOTS-1:0] previous_boost = '0;
    int               boosts_raised  = 0;
    logic [SLOTS-1:0] boosted        = '0;

    always @(boost) begin
        if (reset_applied) begin
            check($countones(boost) <= 2, $sformatf("boost enables %b high together", boost));
            for (int k = 0; k < SLOTS; k++) begin
                if (boost[k] === 1'b1 && previous_boost[k] !== 1'b1) begin
                    boosts_raised++;
                    check(!boosted[k], $sformatf("boost(%0d) rose twice in one frame", k));
                    check(busy === 1'b1, $sformatf("boost(%0d) rose outside BUSY", k));
                    check(k == 0 || boost[k - 1] === 1'b1,
                          $sformatf("boost(%0d) rose without boost(%0d)", k, k - 1));
                    boost_rise_time[k] = $realtime;
                    boosted[k] = 1'b1;
                end
                if (boost[k] !== 1'b1 && previous_boost[k] === 1'b1)
                    boost_fall_time[k] = $realtime;
            end
        end
        previous_boost = boost;
    end

    // Relate the settled enables to the slots
    // boost(k) must rise with the flop that is set one slot before read(k)
    // opens, which for k above 0 is the edge that opens slot k-1, and must
    // fall with read(k). The two vectors change in separate steps of one
    // edge, so these checks wait 1 ps for both.
    logic [SLOTS-1:0] settled_read  = '0;
    logic [SLOTS-1:0] settled_boost = '0;

    always @(read or boost or sample)
        if (reset_applied) begin
            #0.001;
            check((read & ~boost) === '0, $sformatf("read %b with boost %b reads a cell at idle current", read, boost));
            check(!(sample === 1'b1 && boost !== '0), "a boost enable is high while the cells track");
            check($countones(boost) < 2 || (boost & (boost >> 1)) != '0,
                  $sformatf("boost enables %b of cells that are not neighbours", boost));
            for (int k = 0; k < SLOTS; k++) begin
                if (settled_boost[k] !== 1'b1 && boost[k] === 1'b1) begin
                    check(k % 2 == 0 ? clk === 1'b0 : clk === 1'b1,
                          $sformatf("boost(%0d) rose on the wrong CLK edge", k));
                    if (k == 0)
                        check(read === '0, "boost(0) rose inside a slot");
                    else
                        check(read[k - 1] === 1'b1 && settled_read[k - 1] !== 1'b1,
                              $sformatf("boost(%0d) did not rise as slot %0d opened", k, k - 1));
                end
                if (settled_read[k] === 1'b1 && read[k] !== 1'b1)
                    check(boost[k] === 1'b0, $sformatf("boost(%0d) stayed high after slot %0d", k, k));
                if (settled_boost[k] === 1'b1 && boost[k] !== 1'b1 && reset !== 1'b1)
                    check(read[k] !== 1'b1 && read_fall_time[k] == boost_fall_time[k],
                          $sformatf("boost(%0d) fell outside the end of slot %0d", k, k));
            end
            settled_read  = read;
            settled_boost = boost;
        end

    // Check the settled enables
    // Zero-time overlaps between CLK and its inverse are left out here,
    // because their order depends on how the simulator schedules the gates.
    always @(read or sample)
        if (reset_applied) begin
            #0.001;
            check($countones(read) <= 1, $sformatf("enables %b high together", read));
            check(!(sample === 1'b1 && read !== '0), "a read enable is high while the cells track");
        end

    // ADC: slot 0 from FIRST, then one conversion per CLK edge
    // OUT is read 1 ps after the edge, once the model has refreshed it at
    // the read change. The line is continuous, so that is its value at the
    // end of the slot. The ADC also takes the system RESET, which is the only
    // way it can learn that a frame was cut.
    int  adc_slot         = -1;
    real converted_v [SLOTS];
    int  conversions      = 0;
    int  frames_delivered = 0;
    int  frames_aborted   = 0;
    real worst_error_v    = 0.0;
    real case_error_v     = 0.0;

    task automatic deliver_frame;
        real error_v;

        frames_delivered++;
        check(sampling_pending, "a frame was delivered without a sampling edge");
        for (int k = 0; k < SLOTS; k++) begin
            error_v = converted_v[k] - expected_v[k];
            if (magnitude(error_v) > case_error_v) case_error_v = magnitude(error_v);
            check(magnitude(error_v) <= tolerance_v,
                  $sformatf("slot %0d read %0.4f V, IN%0d was %0.4f V at the HOLD edge (%0.3f mV off)",
                            k, converted_v[k], k, expected_v[k], 1e3 * error_v));
        end
        if (case_error_v > worst_error_v) worst_error_v = case_error_v;
        sampling_pending = 1'b0;
    endtask

    always @(clk) begin
        logic    busy_at_edge;
        realtime latency;

        busy_at_edge = busy;
        #0.001;
        if (adc_slot >= 0) begin
            conversions++;
            check(busy_at_edge === 1'b1, $sformatf("slot %0d converted outside BUSY", adc_slot));
            converted_v[adc_slot] = out;
            adc_slot++;
            if (adc_slot == SLOTS) begin
                deliver_frame();
                adc_slot = -1;
            end
        end
        if (first === 1'b1) begin
            latency = $realtime - 0.001 - sampling_time;
            check(adc_slot < 0, $sformatf("FIRST came after %0d slots of a frame", adc_slot));
            check(clk === 1'b1 && latency >= 2 * PERIOD && latency <= 3 * PERIOD,
                  $sformatf("slot 0 started %0.3f ns after the HOLD edge, on CLK %b", latency, clk));
            adc_slot = 0;
        end
    end

    always @(posedge reset) begin
        sampling_pending = 1'b0;
        if (adc_slot >= 0) begin
            frames_aborted++;
            $display("[%t] ADC dropped a frame cut by RESET after %0d slots", $realtime, adc_slot);
            adc_slot = -1;
        end
    end

    // Close each frame when BUSY falls
    // The ADC delivers 1 ps after the last edge, so the count waits 2 ps.
    int frames_ended     = 0;
    int frames_cut       = 0;
    int delivered_before = 0;

    always @(posedge busy) begin
        slots_opened     = 0;
        opened           = '0;
        boosts_raised    = 0;
        boosted          = '0;
        delivered_before = frames_delivered;
    end

    always @(negedge busy)
        if (reset_applied) begin
            bit cut;

            cut = reset === 1'b1;
            #0.002;
            if (cut) begin
                frames_cut++;
                check(frames_delivered == delivered_before, "a frame cut by RESET was delivered");
            end else begin
                frames_ended++;
                check(slots_opened == SLOTS, $sformatf("a frame opened %0d slots", slots_opened));
                check(boosts_raised == SLOTS && boosted == '1,
                      $sformatf("a frame raised %0d boost enables (%b)", boosts_raised, boosted));
                check(frames_delivered - delivered_before == 1,
                      $sformatf("a frame delivered %0d times", frames_delivered - delivered_before));
            end
        end

    // Check the idle state
    task automatic check_idle(input string where);
        check(sample === 1'b1, $sformatf("cells not tracking %s", where));
        check(busy === 1'b0, $sformatf("busy high %s", where));
        check(read === '0, $sformatf("read enable high %s", where));
        check(first === 1'b0, $sformatf("first high %s", where));
        check(boost === '0, $sformatf("boost enable high %s", where));
        check(driven === 1'b0, $sformatf("line driven %s", where));
        check(adc_slot < 0, $sformatf("ADC inside a frame %s", where));
    endtask

    // Count frames over one case
    int    failures_before;
    int    frames_before;
    string case_name;

    task automatic begin_case(input string name);
        case_name       = name;
        failures_before = failures;
        frames_before   = frames_delivered;
        case_error_v    = 0.0;
    endtask

    task automatic end_case(input int frames);
        check_idle($sformatf("after %s", case_name));
        check(frames_delivered - frames_before == frames,
              $sformatf("%s delivered %0d frames, expected %0d", case_name, frames_delivered - frames_before, frames));
        $display("[%t] %s: %0d frames, worst error %0.4f mV, %0d failures", $realtime, case_name,
                 frames_delivered - frames_before, 1e3 * case_error_v, failures - failures_before);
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
        end_case(1);
    endtask

    // Run frames at the minimum spacing from one CLK phase
    task automatic spacing_case(input real offset, input string name);
        begin_case(name);
        @(posedge clk);
        #(offset);
        repeat (2) begin
            pulse_hold(50.0);
            #(SPACING - 50.0);
        end
        end_case(2);
    endtask

    initial begin
        $timeformat(-6, 3, " us", 10);
        $display("[%t] spemux logic bench starts, %0d slots, CLK period %0.1f ns", $realtime, SLOTS, PERIOD);
        derive_tolerance();

        // Apply reset
        #10.0 reset = 1'b1;
        #1.0;
        reset_applied = 1'b1;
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
        begin_case("HOLD edges during a frame");
        fork
            pulse_hold(50.0);
            #(1.5 * PERIOD) pulse_hold(100.0);
            #(3.75 * PERIOD) pulse_hold(100.0);
            #(SPACING);
        join
        end_case(1);

        // Leave HOLD high after a frame
        begin_case("HOLD level left high after a frame");
        hold = 1'b1;
        #(SPACING);
        check(sample === 1'b1, "cells not tracking with HOLD still high");
        #(2 * PERIOD);
        hold = 1'b0;
        #(PERIOD);
        end_case(1);

        // Reset mid-frame with HOLD high
        begin_case("RESET in slot 3 with HOLD high");
        hold = 1'b1;
        fork
            @(posedge read[3]);
            #(SPACING);
        join_any
        disable fork;
        check(read[3] === 1'b1, "slot 3 never started");
        #50.0 reset = 1'b1;
        #1.0;
        check_idle("in a mid-frame reset");
        #99.0 reset = 1'b0;
        #1.0;
        check_idle("after a mid-frame reset");
        #(SPACING);
        check(frames_aborted == 1, $sformatf("the ADC dropped %0d frames, expected 1", frames_aborted));
        check(frames_cut == 1, $sformatf("RESET cut %0d frames, expected 1", frames_cut));
        hold = 1'b0;
        #(PERIOD);
        end_case(0);
        hold_case(50.0, "new HOLD edge after RESET");

        // Space HOLD edges at the minimum
        spacing_case(PERIOD - 1.0, $sformatf("HOLD at %0.1f us spacing, 1 ns before a rising CLK edge", SPACING / 1e3));
        spacing_case(1.0, $sformatf("HOLD at %0.1f us spacing, 1 ns after a rising CLK edge", SPACING / 1e3));
        spacing_case(PERIOD / 2 - 1.0, $sformatf("HOLD at %0.1f us spacing, 1 ns before a falling CLK edge", SPACING / 1e3));
        spacing_case(PERIOD / 2 + 1.0, $sformatf("HOLD at %0.1f us spacing, 1 ns after a falling CLK edge", SPACING / 1e3));

        #(PERIOD);
        check_idle("at the end");
        check(frames_ended == frames_delivered,
              $sformatf("%0d frames ended and %0d were delivered", frames_ended, frames_delivered));
        $display("[%t] %0d checks, %0d frames, %0d conversions, worst error %0.4f mV against %0.4f mV",
                 $realtime, checks, frames_delivered, conversions, 1e3 * worst_error_v, 1e3 * tolerance_v);
        $display("logic_failures = %0d", failures);
        $display("logic_spread_failures = %0d", spread_failures);
        $display("logic_unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
