// Spemux real-number model

`timescale 1ns / 1ps

`include "spemux_model_fit.svh"

module spemux_model #(
    parameter int  CHANNELS             = 8,
    parameter real VCM                  = 0.70,
    parameter real OFFSET_V             = `SPEMUX_OFFSET_V,
    parameter real LEVEL_LOW_V          = `SPEMUX_LEVEL_LOW_V,
    parameter real LEVEL_STEP_V         = `SPEMUX_LEVEL_STEP_V,
    parameter real PEDESTAL0_V          = `SPEMUX_PEDESTAL0_V,
    parameter real PEDESTAL1_V          = `SPEMUX_PEDESTAL1_V,
    parameter real PEDESTAL2_V          = `SPEMUX_PEDESTAL2_V,
    parameter real PEDESTAL3_V          = `SPEMUX_PEDESTAL3_V,
    parameter real PEDESTAL4_V          = `SPEMUX_PEDESTAL4_V,
    parameter real FIRST0_V             = `SPEMUX_FIRST0_V,
    parameter real FIRST1_V             = `SPEMUX_FIRST1_V,
    parameter real FIRST2_V             = `SPEMUX_FIRST2_V,
    parameter real FIRST3_V             = `SPEMUX_FIRST3_V,
    parameter real FIRST4_V             = `SPEMUX_FIRST4_V,
    parameter real SECOND0_V            = `SPEMUX_SECOND0_V,
    parameter real SECOND1_V            = `SPEMUX_SECOND1_V,
    parameter real SECOND2_V            = `SPEMUX_SECOND2_V,
    parameter real SECOND3_V            = `SPEMUX_SECOND3_V,
    parameter real SECOND4_V            = `SPEMUX_SECOND4_V,
    parameter real PRESET_RISE_V_PER_NS = `SPEMUX_PRESET_RISE_V_PER_NS,
    parameter real PRESET_FALL_V_PER_NS = `SPEMUX_PRESET_FALL_V_PER_NS,
    parameter real RISE_V_PER_NS        = `SPEMUX_RISE_V_PER_NS,
    parameter real FALL_V_PER_NS        = `SPEMUX_FALL_V_PER_NS,
    parameter real TAU_NS               = `SPEMUX_TAU_NS,
    parameter real PRESET_NS            = `SPEMUX_PRESET_NS,
    parameter real DROOP_V_PER_NS       = `SPEMUX_DROOP_V_PER_NS
) (
    input  real                 in0,
    input  real                 in1,
    input  real                 in2,
    input  real                 in3,
    input  real                 in4,
    input  real                 in5,
    input  real                 in6,
    input  real                 in7,
    // Unused at eight channels
    input  real                 in8  = 0.0,
    input  real                 in9  = 0.0,
    input  real                 in10 = 0.0,
    input  real                 in11 = 0.0,
    input  real                 in12 = 0.0,
    input  real                 in13 = 0.0,
    input  real                 in14 = 0.0,
    input  real                 in15 = 0.0,
    input  logic                sample,
    input  logic [CHANNELS-1:0] read,
    output real                 out,
    output logic                driven
);

    // Refuse a channel count that the core does not have
    if (CHANNELS != 8 && CHANNELS != 16) begin : channel_count
        $error("spemux_model takes 8 or 16 channels");
    end

    real     held_v [CHANNELS];
    realtime sample_time = 0.0;

    // Line state: the slot being read, and where its segment started
    int      slot        = -1;
    realtime slot_start  = 0.0;
    real     slot_from_v = VCM;
    real     preset_end_v;
    real     floating_v  = VCM;

    // Fitted curves at five levels: pedestal, and crosstalk from the partner
    // cell of the pair into the cell read first and into the cell read second
    localparam int PEDESTAL = 0;
    localparam int FIRST    = 1;
    localparam int SECOND   = 2;

    function automatic real fitted(input int curve, input int i);
        case (5 * curve + i)
            0:       return PEDESTAL0_V;
            1:       return PEDESTAL1_V;
            2:       return PEDESTAL2_V;
            3:       return PEDESTAL3_V;
            4:       return PEDESTAL4_V;
            5:       return FIRST0_V;
            6:       return FIRST1_V;
            7:       return FIRST2_V;
            8:       return FIRST3_V;
            9:       return FIRST4_V;
            10:      return SECOND0_V;
            11:      return SECOND1_V;
            12:      return SECOND2_V;
            13:      return SECOND3_V;
            default: return SECOND4_V;
        endcase
    endfunction

    // Linear between the fitted levels and beyond the ends
    function automatic real interpolate(input int curve, input real level);
        real position;
        int  i;

        position = (level - LEVEL_LOW_V) / LEVEL_STEP_V;
        i = position < 1.0 ? 0 : position >= 3.0 ? 3 : int'($floor(position));
        return fitted(curve, i) + (fitted(curve, i + 1) - fitted(curve, i)) * (position - i);
    endfunction

    // Sampled value of cell k: input, offset, pedestal and the partner's crosstalk
    // Cells 2j and 2j+1 form a pair, and 2j is read first.
    function automatic real sampled(input int k, input real level, input real partner);
        return level + OFFSET_V + interpolate(PEDESTAL, level)
               + interpolate(k % 2 == 0 ? FIRST : SECOND, partner);
    endfunction

    // Held value of a cell, losing charge at the droop rate
    function automatic real held(input int k, input realtime t);
        return held_v[k] + DROOP_V_PER_NS * (t - sample_time);
    endfunction

    // Step response of the line: slew until the error is the linear range, then settle
    // The linear range is the error at which the exponential's slope equals the
    // slew rate, so value and slope are continuous where the two meet.
    function automatic real approach(input real from_v, input real to_v, input real dt,
                                     input real rise_v_per_ns, input real fall_v_per_ns);
        real step_v;
        real size_v;
        real sign;
        real rate;
        real linear_v;
        real slew_ns;

        step_v   = to_v - from_v;
        sign     = step_v > 0.0 ? 1.0 : -1.0;
        size_v   = sign * step_v;
        rate     = step_v > 0.0 ? rise_v_per_ns : fall_v_per_ns;
        linear_v = rate * TAU_NS;
        if (dt <= 0.0)
            return from_v;
        if (size_v <= linear_v)
            return to_v - step_v * $exp(-dt / TAU_NS);
        slew_ns = (size_v - linear_v) / rate;
        if (dt < slew_ns)
            return from_v + sign * rate * dt;
        return to_v - sign * linear_v * $exp(-(dt - slew_ns) / TAU_NS);
    endfunction

    // Line voltage at time t
    // In its slot a cell first drives the line to VCM as a follower, then
    // flips its capacitor and drives it to the held value. The follower slews
    // at the output stage's rates, the read loop at the Miller capacitor's.
    // Between slots nothing drives the line and it keeps its charge.
    function automatic real line_at(input realtime t);
        realtime flip_time;

        if (slot < 0)
            return floating_v;
        flip_time = slot_start + PRESET_NS;
        if (t < flip_time)
            return approach(slot_from_v, VCM + OFFSET_V, t - slot_start,
                            PRESET_RISE_V_PER_NS, PRESET_FALL_V_PER_NS);
        return approach(preset_end_v, held(slot, flip_time), t - flip_time, RISE_V_PER_NS, FALL_V_PER_NS)
               + DROOP_V_PER_NS * (t - flip_time);
    endfunction

    function automatic real input_v(input int k);
        case (k)
            0:       return in0;
            1:       return in1;
            2:       return in2;
            3:       return in3;
            4:       return in4;
            5:       return in5;
            6:       return in6;
            7:       return in7;
            8:       return in8;
            9:       return in9;
            10:      return in10;
            11:      return in11;
            12:      return in12;
            13:      return in13;
            14:      return in14;
            default: return in15;
        endcase
    endfunction

    // Sample every input on the falling edge of sample
    always @(negedge sample) begin
        sample_time = $realtime;
        for (int k = 0; k < CHANNELS; k++)
            held_v[k] = sampled(k, input_v(k), input_v(k ^ 1));
    end

    // Start or end a slot on a change of the read enables
    // Two enables can change in separate steps of one edge. The line value
    // is continuous across the edge, so either order gives the same result.
    always @(read) begin
        real now_v;
        int  next_slot;

        now_v     = line_at($realtime);
        next_slot = -1;
        for (int k = 0; k < CHANNELS; k++)
            if (read[k] && k != slot) next_slot = k;
        if (next_slot >= 0) begin
            slot         = next_slot;
            slot_start   = $realtime;
            slot_from_v  = now_v;
            preset_end_v = approach(now_v, VCM + OFFSET_V, PRESET_NS,
                                    PRESET_RISE_V_PER_NS, PRESET_FALL_V_PER_NS);
        end else if (read == '0) begin
            slot       = -1;
            floating_v = now_v;
        end
        out    = now_v;
        driven = slot >= 0;
    end

    initial begin
        out    = VCM;
        driven = 1'b0;
    end

endmodule
