// Spemux model replay bench

`timescale 1ns / 1ps

module spemux_replay_tb;

    real        in [8];
    logic       sample = 1'b1;
    logic [7:0] read   = 8'b0;
    real        out;
    logic       driven;

    spemux_model model (
        .in0 (in[0]), .in1 (in[1]), .in2 (in[2]), .in3 (in[3]),
        .in4 (in[4]), .in5 (in[5]), .in6 (in[6]), .in7 (in[7]),
        .sample (sample), .read (read), .out (out), .driven (driven)
    );

    string events_path;
    string probes_path;
    string out_path;
    int    events_file;
    int    probes_file;
    int    out_file;

    // Apply timed events and print the line at timed probes
    // An event line holds time in ns, sample, the read enables in hex and the
    // eight inputs in volts; a probe line holds a time in ns. Both are sorted.
    initial begin
        real  event_ns;
        real  probe_ns;
        int   event_sample;
        int   event_read;
        real  value [8];
        int   fields;
        int   probes;
        bit   have_event;
        bit   have_probe;

        if (!$value$plusargs("events=%s", events_path) || !$value$plusargs("probes=%s", probes_path)
            || !$value$plusargs("out=%s", out_path)) begin
            $display("ERROR: replay needs +events=, +probes= and +out=");
            $fatal(1);
        end
        events_file = $fopen(events_path, "r");
        probes_file = $fopen(probes_path, "r");
        out_file    = $fopen(out_path, "w");
        if (events_file == 0 || probes_file == 0 || out_file == 0) begin
            $display("ERROR: replay cannot open its files");
            $fatal(1);
        end
        for (int k = 0; k < 8; k++) in[k] = 0.55;

        // Read the first of each
        have_event = $fscanf(events_file, "%f %d %h %f %f %f %f %f %f %f %f\n", event_ns, event_sample,
                             event_read, value[0], value[1], value[2], value[3], value[4], value[5],
                             value[6], value[7]) == 11;
        have_probe = $fscanf(probes_file, "%f\n", probe_ns) == 1;
        probes = 0;

        // Step through both in time order, events first at equal times
        while (have_event || have_probe) begin
            if (have_event && (!have_probe || event_ns <= probe_ns)) begin
                #(event_ns - $realtime);
                for (int k = 0; k < 8; k++) in[k] = value[k];
                #0;
                sample = event_sample[0];
                read   = event_read[7:0];
                #0;
                fields = $fscanf(events_file, "%f %d %h %f %f %f %f %f %f %f %f\n", event_ns, event_sample,
                                 event_read, value[0], value[1], value[2], value[3], value[4], value[5],
                                 value[6], value[7]);
                have_event = fields == 11;
                if (fields != 11 && fields != -1) begin
                    $display("ERROR: unreadable event after %0.3f ns", $realtime);
                    $fatal(1);
                end
            end else begin
                #(probe_ns - $realtime);
                $fdisplay(out_file, "%0.4f %0.9f", probe_ns, model.line_at($realtime));
                probes++;
                fields = $fscanf(probes_file, "%f\n", probe_ns);
                have_probe = fields == 1;
                if (fields != 1 && fields != -1) begin
                    $display("ERROR: unreadable probe after %0.3f ns", $realtime);
                    $fatal(1);
                end
            end
        end
        $fclose(out_file);
        $display("replay: %0d probes written to %s", probes, out_path);
        $finish(0);
    end

endmodule
