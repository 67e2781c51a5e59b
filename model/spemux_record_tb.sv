// Spemux long-record testbench

`timescale 1ns / 1ps

module spemux_record_tb;

    localparam real PERIOD      = 400.0;
    localparam real SPACING     = 8 * PERIOD;
    localparam real FIRST_HOLD  = 1300.0;
    localparam real HOLD_WIDTH  = 100.0;
    localparam real INPUT_LEAD  = 50.0;
    localparam real CENTER_V    = 0.55;
    localparam real AMPLITUDE_V = 0.39;
    localparam real TWO_PI      = 6.283185307179586;
    localparam int  MIN_FRAMES  = 256;
    localparam int  PROGRESS    = 512;

    logic       clk   = 1'b0;
    logic       hold  = 1'b0;
    logic       reset = 1'b0;
    logic       sample;
    logic [7:0] read;
    logic       busy;
    logic       first;
    logic [7:0] boost;
    real        out;
    logic       driven;

    real in0 = CENTER_V, in1 = CENTER_V, in2 = CENTER_V, in3 = CENTER_V;
    real in4 = CENTER_V, in5 = CENTER_V, in6 = CENTER_V, in7 = CENTER_V;

    int     frames = 4096;
    string  record_path;
    int     record_file;
    longint cycles [8];

    spemux_sequencer sequencer (
        .clk    (clk),
        .hold   (hold),
        .reset  (reset),
        .sample (sample),
        .read   (read),
        .busy   (busy),
        .first  (first),
        .boost  (boost)
    );

    spemux_model model (
        .in0    (in0),
        .in1    (in1),
        .in2    (in2),
        .in3    (in3),
        .in4    (in4),
        .in5    (in5),
        .in6    (in6),
        .in7    (in7),
        .sample (sample),
        .read   (read),
        .out    (out),
        .driven (driven)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic bit is_prime(input longint number);
        if (number < 2)
            return 1'b0;
        for (longint divisor = 2; divisor * divisor <= number; divisor++)
            if (number % divisor == 0)
                return 1'b0;
        return 1'b1;
    endfunction

    // Choose the cycle counts
    // Each channel gets the first prime above its share of the band
    // that does not divide the record, so every tone is coherent and the
    // counts rise from channel to channel.
    task automatic choose_cycles();
        longint count;

        count = 0;
        for (int k = 0; k < 8; k++) begin
            if (count < longint'(frames * (2 * k + 1) / 40))
                count = frames * (2 * k + 1) / 40;
            count++;
            while (!is_prime(count) || frames % count == 0)
                count++;
            if (2 * count >= frames)
                $fatal(1, "record: %0d frames leave no coherent tone below Nyquist for channel %0d", frames, k);
            cycles[k] = count;
        end
    endtask

    // Tone of one channel at one frame
    // The phase is reduced modulo the record first, so it stays exact in a long record.
    function automatic real tone(input int channel, input longint frame);
        return CENTER_V + AMPLITUDE_V * $sin(TWO_PI * ((cycles[channel] * frame) % frames) / frames);
    endfunction

    // Apply reset
    // RESET rises after time zero, because a flop sees no edge on a net
    // that starts high.
    initial begin
        #10.0 reset = 1'b1;
        #(PERIOD) reset = 1'b0;
    end

    // Set the inputs, then pulse HOLD at the minimum spacing
    // The inputs are set during track, ahead of the edge, so the model
    // samples the tone's value at the sampling instant without a race.
    initial begin
        longint frame;

        frame = 0;
        forever begin
            #(FIRST_HOLD + frame * SPACING - INPUT_LEAD - $realtime);
            in0 = tone(0, frame);
            in1 = tone(1, frame);
            in2 = tone(2, frame);
            in3 = tone(3, frame);
            in4 = tone(4, frame);
            in5 = tone(5, frame);
            in6 = tone(6, frame);
            in7 = tone(7, frame);
            #(INPUT_LEAD) hold = 1'b1;
            #(HOLD_WIDTH) hold = 1'b0;
            frame++;
        end
    end

    // Model the ADC
    int      slot        = -1;
    int      recorded    = 0;
    int      skipped     = 0;
    realtime first_time  = -1.0;
    real     slot_v [8];

    // Start a frame where FIRST rises
    always @(posedge first) begin
        if (slot >= 0) begin
            if (recorded > 0)
                $fatal(1, "record: frame %0d stopped in slot %0d", recorded, slot);
            skipped++;
        end
        if (recorded > 0 && $realtime - first_time != SPACING)
            $fatal(1, "record: FIRST rose %0.3f ns after the last frame, not %0.3f ns",
                   $realtime - first_time, SPACING);
        first_time = $realtime;
        slot = 0;
    end

    // Convert the line at the edge that ends each slot
    // line_at is continuous across the edge, so it gives the slot's value
    // whether or not the model has already taken the new enable.
    always @(clk) if (slot >= 0 && $realtime > first_time) begin
        slot_v[slot] = model.line_at($realtime);
        slot++;
        if (slot == 8) begin
            slot = -1;
            $fdisplay(record_file, "%.9f %.9f %.9f %.9f %.9f %.9f %.9f %.9f",
                      slot_v[0], slot_v[1], slot_v[2], slot_v[3],
                      slot_v[4], slot_v[5], slot_v[6], slot_v[7]);
            recorded++;
            if (recorded % PROGRESS == 0 || recorded == frames)
                $display("record: %0d of %0d frames", recorded, frames);
            if (recorded == frames) begin
                $fclose(record_file);
                $display("record: wrote %0d frames to %s, skipped %0d incomplete", recorded, record_path, skipped);
                $finish;
            end
        end
    end

    // Open the record
    initial begin
        if (!$value$plusargs("record=%s", record_path))
            $fatal(1, "record: no +record=PATH given");
        if ($value$plusargs("frames=%d", frames) && frames < MIN_FRAMES)
            $fatal(1, "record: %0d frames are too few, at least %0d are needed", frames, MIN_FRAMES);
        record_file = $fopen(record_path, "w");
        if (record_file == 0)
            $fatal(1, "record: cannot open %s", record_path);
        choose_cycles();
        $fdisplay(record_file, "# frame_period_ns %.3f columns ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7", SPACING);
        for (int k = 0; k < 8; k++)
            $display("record: channel %0d, %0d cycles over %0d frames (%.3f kHz)",
                     k, cycles[k], frames, 1.0e6 * cycles[k] / (frames * SPACING));

        // Stop a record that loses frames
        #(FIRST_HOLD + (frames + 4) * SPACING);
        $fatal(1, "record: %0d of %0d frames after %0.1f us", recorded, frames, $realtime / 1000.0);
    end

endmodule
