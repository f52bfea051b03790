`timescale 1ps / 1fs

module boophase_model #(
    parameter real AMPLITUDE = 0.1,
    parameter real FREQUENCY = 2.5e6,
    parameter real START_DEG = 0.0,
    parameter PARAMETERS = "",
    parameter integer SEED = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    output logic [3:0] code,
    output logic       clk_out,
    output logic [2:0] phase,
    output logic       bubble
);

    localparam real PI = 3.14159265358979;

    // per channel: weights of I and Q at the comparator input, offset (V), noise (V rms), delays
    // after the falling clock edge (s) of the latch clock's fall and of the decision, input pole (s)
    real weight_i[4];
    real weight_q[4];
    real offset[4];
    real noise[4];
    real sampling_delay[4];
    real decision_delay[4];
    real pole[4];
    real clock_out_delay;
    integer seed0, seed1, seed2, seed3;

    logic [3:0] decision;

    initial begin
        integer file;
        integer channel;
        integer count;

        // ideal converter unless a parameter file is given
        for (channel = 0; channel < 4; channel++) begin
            weight_i[channel] = $cos(channel * PI / 4);
            weight_q[channel] = $sin(channel * PI / 4);
            offset[channel] = 0.0;
            noise[channel] = 0.0;
            sampling_delay[channel] = 0.0;
            decision_delay[channel] = 300e-12;
            pole[channel] = 0.0;
        end
        clock_out_delay = 900e-12;
        seed0 = SEED * 4;
        seed1 = SEED * 4 + 1;
        seed2 = SEED * 4 + 2;
        seed3 = SEED * 4 + 3;

        // one line of clk_out delay, then per channel: weights, offset, noise, delays, pole
        if (PARAMETERS != "") begin
            file = $fopen(PARAMETERS, "r");
            if (file == 0) begin
                $display("model: cannot open %s", PARAMETERS);
                $fatal(1);
            end
            count = $fscanf(file, "%g\n", clock_out_delay);
            for (channel = 0; channel < 4; channel++)
                count += $fscanf(file, "%g %g %g %g %g %g %g\n", weight_i[channel], weight_q[channel],
                                 offset[channel], noise[channel], sampling_delay[channel],
                                 decision_delay[channel], pole[channel]);
            if (count != 29) begin
                $display("model: %s holds %0d of 29 parameters", PARAMETERS, count);
                $fatal(1);
            end
            $fclose(file);
        end

        for (channel = 0; channel < 4; channel++)
            if (sampling_delay[channel] < 0.0 || decision_delay[channel] <= sampling_delay[channel]) begin
                $display("model: channel %0d samples %g s and decides %g s after the clock edge", channel,
                         sampling_delay[channel], decision_delay[channel]);
                $fatal(1);
            end
    end

    // channel input at time t (s): the tone through the channel's pole, weighted and offset
    function automatic real channel_input(integer channel, real t);
        real omega;
        real gain;
        real lag;
        real angle;
        omega = 2.0 * PI * FREQUENCY;
        gain = 1.0 / $sqrt(1.0 + (omega * pole[channel]) ** 2);
        lag = $atan(omega * pole[channel]);
        angle = omega * t + START_DEG * PI / 180.0 - lag;
        return gain * AMPLITUDE * (weight_i[channel] * $cos(angle) + weight_q[channel] * $sin(angle))
               + offset[channel];
    endfunction

    // one seeded stream a channel
    function automatic real gaussian(integer channel);
        case (channel)
            0: return $dist_normal(seed0, 0, 1000000) / 1.0e6;
            1: return $dist_normal(seed1, 0, 1000000) / 1.0e6;
            2: return $dist_normal(seed2, 0, 1000000) / 1.0e6;
            default: return $dist_normal(seed3, 0, 1000000) / 1.0e6;
        endcase
    endfunction

    // comparators: each samples when its latch clock falls, and its decision appears later and
    // holds until the next
    always @(negedge clk) begin
        for (int channel = 0; channel < 4; channel++) begin
            real sampled;
            sampled = channel_input(channel, $realtime * 1.0e-12 + sampling_delay[channel])
                      + noise[channel] * gaussian(channel);
            decision[channel] <= #(decision_delay[channel] * 1.0e12) (sampled > 0.0);
        end
    end

    // converter and delay line to clk_out, then the capture flip-flops
    always @(clk)
        clk_out <= #(clock_out_delay * 1.0e12) clk;

    always @(posedge clk_out)
        code <= decision;

    decoder decoder (
        .clk(clk_out),
        .rst_n(rst_n),
        .code(code),
        .phase(phase),
        .bubble(bubble)
    );

endmodule
