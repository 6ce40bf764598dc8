`timescale 1ns / 1ps

module pamtri_sequencer_tb;

    localparam real CLOCK_PERIOD = 4000.0;
    localparam real SW_PERIOD    = 1.0e6;

    logic clk = 1'b0;
    logic reset = 1'b0;
    logic sw = 1'b0;
    logic qout = 1'b0;
    logic ms1, ms2, pre, frame_valid, overrange;

    int unknown_outputs = 0;
    int timing_errors = 0;
    int frames_seen = 0;
    int overrange_frames = 0;

    pamtri_sequencer dut (
        .clk(clk), .reset(reset), .sw(sw), .qout(qout),
        .ms1(ms1), .ms2(ms2), .pre(pre), .frame_valid(frame_valid), .overrange(overrange)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // sw starts 0.1 ms in, so frames start at 0.1 ms + 2k ms
    initial begin
        #(0.1e6);
        forever begin
            sw = 1'b1;
            #(SW_PERIOD / 2);
            sw = 1'b0;
            #(SW_PERIOD / 2);
        end
    end

    // unknown outputs, checked on every clock edge after reset
    always @(negedge clk) begin
        if ($realtime > 1.0 && (^{ms1, ms2, pre, frame_valid, overrange}) === 1'bx) begin
            unknown_outputs++;
        end
    end

    // frame timing: ms1 only while sw is high, ms2 rises with sw falling
    realtime ms2_rise, second_sw_fall;
    int sw_falls_in_window;
    logic in_window = 1'b0;

    // ms1 rises only with a rising sw, never part-way through a high phase
    realtime sw_rise;
    always @(posedge sw) sw_rise = $realtime;
    always @(posedge ms1) begin
        if (!sw || $realtime - sw_rise > 1.0) begin
            timing_errors++;
            $display("ms1 rose %0.1f ns after sw", $realtime - sw_rise);
        end
    end

    always @(posedge ms2) begin
        ms2_rise = $realtime;
        sw_falls_in_window = 0;
        in_window = 1'b1;
        if (sw || ms1) timing_errors++;
    end

    always @(negedge sw) begin
        if (ms2) begin
            sw_falls_in_window++;
            second_sw_fall = $realtime;
        end
    end

    // ms2 falls 99 to 101 clocks after the second sw fall of the frame
    always @(negedge ms2) if (in_window) begin
        realtime hold;
        in_window = 1'b0;
        frames_seen++;
        hold = ($realtime - second_sw_fall) / CLOCK_PERIOD;
        if (sw_falls_in_window != 1 || hold < 99.0 || hold > 101.0) begin
            timing_errors++;
            $display("frame %0d: %0d sw falls, ms2 held %0.2f clocks", frames_seen, sw_falls_in_window, hold);
        end
    end

    // the pulse: qout high from ms2 rising for a set width, or past the window
    int pulse_width_clocks = 100;
    always @(posedge ms2) begin
        qout = 1'b1;
        #(pulse_width_clocks * CLOCK_PERIOD);
        qout = 1'b0;
    end
    always @(negedge ms2) qout = 1'b0;

    task automatic expect_flags(input logic valid_expected, input logic overrange_expected);
        @(posedge ms2);
        @(negedge ms2);
        @(posedge clk);
        #1;
        if (frame_valid !== valid_expected || overrange !== overrange_expected) begin
            timing_errors++;
            $display("frame %0d: valid %b overrange %b, expected %b %b", frames_seen, frame_valid,
                     overrange, valid_expected, overrange_expected);
        end
    endtask

    // reset asserted at power-up; every output must be known once it is
    initial begin
        #1;
        reset = 1'b1;
        #(20e3);
        reset = 1'b0;

        // after reset: the first frame is not valid, the second is
        expect_flags(1'b0, 1'b0);
        expect_flags(1'b1, 1'b0);

        // overrange frame, precharge after it, then an uncancelled frame
        pulse_width_clocks = 400;
        expect_flags(1'b0, 1'b1);
        if (!pre) begin
            timing_errors++;
            $display("no precharge after the overrange frame");
        end
        pulse_width_clocks = 100;
        overrange_frames++;
        expect_flags(1'b0, 1'b0);
        expect_flags(1'b1, 1'b0);

        // reset in the middle of a charge phase
        @(posedge ms1);
        #(0.2e6);
        reset = 1'b1;
        #1;
        if (ms1 || ms2 || !pre) timing_errors++;
        #(10e3);
        reset = 1'b0;
        expect_flags(1'b0, 1'b0);
        expect_flags(1'b1, 1'b0);

        $display("frames = %0d", frames_seen);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("timing_errors = %0d", timing_errors);
        $finish;
    end

endmodule
