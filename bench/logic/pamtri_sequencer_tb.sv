`timescale 1ns / 1ps

module pamtri_sequencer_tb;

    localparam real CLOCK_PERIOD = 4000.0;
    localparam real SW_PERIOD    = 1.0e6;
    localparam real COUNT_TIME   = 4000.0;
    localparam real TSW          = 0.5e-3;
    localparam real VDSG         = 0.3;
    localparam real TEMPERATURE  = 27.0;

    typedef enum {NORMAL, RESET_CHARGE, RESET_DISCHARGE} action_t;

    // frame plan: input above vos in mV, and whether RESET cuts the frame
    localparam int FRAMES = 19;
    real     input_mv [FRAMES] = '{165.0, -20.0, 30.0, 47.0, 81.0, 124.0, 188.0, 243.0, 300.0,
                                   331.0, 500.0, 165.0, 96.0, 165.0, 212.0, 58.0, 165.0, 273.0,
                                   450.0};
    action_t action [FRAMES] = '{NORMAL, NORMAL, NORMAL, NORMAL, NORMAL, NORMAL, NORMAL,
                                 NORMAL, NORMAL, NORMAL, NORMAL, NORMAL, NORMAL,
                                 RESET_CHARGE, NORMAL, NORMAL, RESET_DISCHARGE, NORMAL,
                                 NORMAL};

    logic       clk   = 1'b0;
    logic       reset = 1'b0;
    logic       sw    = 1'b0;
    logic       ms1, ms2, pre, frame_valid, overrange, qout;
    logic [8:0] count;
    real        vsen;
    real        vos;
    real        temperature = TEMPERATURE;

    int mismatches = 0;
    int frames_checked = 0;

    pamtri_sequencer sequencer (
        .clk(clk), .reset(reset), .sw(sw), .qout(qout),
        .ms1(ms1), .ms2(ms2), .pre(pre), .frame_valid(frame_valid), .overrange(overrange),
        .count(count)
    );

    pamtri_model model (
        .ms1(ms1), .ms2(ms2), .pre(pre), .vsen(vsen), .temperature(temperature),
        .qout(qout), .vos(vos)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // sw edges fall 0.7 us before a rising clock edge
    initial begin
        #(101.3e3);
        forever begin
            sw = 1'b1;
            #(SW_PERIOD / 2);
            sw = 1'b0;
            #(SW_PERIOD / 2);
        end
    end

    // pulse width: qout high time inside the ms2 window
    realtime ms2_rise_time, ms2_fall_time, qout_rise_time, qout_fall_time;
    realtime high_time;
    bit      in_window = 1'b0;
    bit      reset_in_window = 1'b0;

    always @(posedge ms2) begin
        ms2_rise_time = $realtime;
        high_time = 0.0;
        qout_fall_time = -1.0;
        reset_in_window = 1'b0;
        in_window = 1'b1;
        if (qout === 1'b1) qout_rise_time = $realtime;
    end

    always @(posedge qout) if (in_window) qout_rise_time = $realtime;

    always @(negedge qout) if (in_window) begin
        high_time += $realtime - qout_rise_time;
        qout_fall_time = $realtime;
    end

    // qout falls with ms2 in the same time step, so the window closes 1 ns later
    always @(negedge ms2) begin
        ms2_fall_time = $realtime;
        #1;
        if (qout === 1'b1) begin
            high_time += ms2_fall_time - qout_rise_time;
            qout_fall_time = ms2_fall_time;
        end
        in_window = 1'b0;
    end

    always @(posedge reset) if (in_window) reset_in_window = 1'b1;

    // ms1 rises only with a rising sw, never part-way through a high phase
    realtime sw_rise_time;
    always @(posedge sw) sw_rise_time = $realtime;
    always @(posedge ms1) begin
        if (!sw || $realtime - sw_rise_time > 1.0) begin
            mismatches++;
            $display("ms1 rose %0.1f ns after sw", $realtime - sw_rise_time);
        end
    end

    always @(posedge ms2) if (sw || ms1) begin
        mismatches++;
        $display("ms2 rose while sw or ms1 was high");
    end

    // ms2 falls 99 to 101 clocks after the second sw fall of the frame
    realtime second_sw_fall_time;
    int      sw_falls_in_window;
    always @(posedge ms2) sw_falls_in_window = 0;
    always @(negedge sw) if (ms2) begin
        sw_falls_in_window++;
        second_sw_fall_time = $realtime;
    end
    always @(negedge ms2) if (!reset) begin
        real hold;
        hold = ($realtime - second_sw_fall_time) / CLOCK_PERIOD;
        if (sw_falls_in_window != 1 || hold < 99.0 || hold > 101.0) begin
            mismatches++;
            $display("ms2 window with %0d sw falls, held %0.2f clocks after the second", sw_falls_in_window, hold);
        end
    end

    // the results change only when a hold ends or RESET is asserted
    logic [10:0] results_before;
    logic        ms2_before = 1'b0;
    bit          reset_since_sample = 1'b0;
    always @(posedge reset) reset_since_sample = 1'b1;
    always @(negedge clk) begin
        if ({count, frame_valid, overrange} !== results_before && !(ms2_before && !ms2)
            && !reset_since_sample && $realtime > 1.0) begin
            mismatches++;
            $display("%0.3f ms: results changed outside the end of a hold", $realtime / 1.0e6);
        end
        results_before = {count, frame_valid, overrange};
        ms2_before = ms2;
        reset_since_sample = reset;
    end

    task automatic pulse_reset();
        reset = 1'b1;
        #(30.0e3);
        if (count !== '0 || frame_valid !== 1'b0 || overrange !== 1'b0 || ms1 || ms2 || !pre) begin
            mismatches++;
            $display("%0.3f ms: outputs not cleared by RESET", $realtime / 1.0e6);
        end
        reset = 1'b0;
    endtask

    task automatic check_frame(input int index, input bit after_event, output bit overrange_expected);
        real tpw_us, expected_count, ideal_us;
        bit  valid_expected, failed;

        tpw_us = high_time / 1.0e3;
        expected_count = high_time / COUNT_TIME;
        ideal_us = 2.0 * input_mv[index] * 1.0e-3 * TSW / VDSG * 1.0e6;
        overrange_expected = qout_fall_time >= ms2_fall_time;
        valid_expected = !overrange_expected && !after_event;

        failed = 1'b0;
        if ($isunknown(count) || count - expected_count > 1.0 || expected_count - count > 1.0) failed = 1'b1;
        if (frame_valid !== valid_expected) failed = 1'b1;
        if (overrange !== overrange_expected) failed = 1'b1;
        if (pre !== overrange_expected) failed = 1'b1;

        // the plan must reach overrange exactly where the pulse outlasts the window
        if (overrange_expected != (ideal_us > (ms2_fall_time - ms2_rise_time) / 1.0e3)) failed = 1'b1;

        if (failed) mismatches++;
        $display("frame %2d: input %6.1f mV  Tpw %8.3f us (ideal %8.3f)  count %3d (Tpw/4us %7.2f)  valid %b (%b)  overrange %b (%b)  %s",
                 index, input_mv[index], tpw_us, ideal_us > 0.0 ? ideal_us : 0.0, count,
                 expected_count, frame_valid, valid_expected, overrange, overrange_expected,
                 failed ? "MISMATCH" : "ok");
        frames_checked++;
    endtask

    initial begin
        #(1.0e6 * 40.0);
        $fatal(1, "no end after 40 ms");
    end

    bit after_event = 1'b1;
    int frames_planned = 0;

    initial begin

        #1;
        pulse_reset();

        for (int index = 0; index < FRAMES; index++) begin
            vsen = vos + input_mv[index] * 1.0e-3;

            case (action[index])
                RESET_CHARGE: begin
                    @(posedge ms1);
                    #(0.2e6);
                    pulse_reset();
                    after_event = 1'b1;
                    $display("frame %2d: RESET asserted in the charge phase", index);
                end

                RESET_DISCHARGE: begin
                    @(posedge ms2);
                    #(0.3e6);
                    pulse_reset();
                    after_event = 1'b1;
                    $display("frame %2d: RESET asserted in the discharge phase", index);
                end

                default: begin
                    @(negedge ms2);
                    #2;
                    check_frame(index, after_event, after_event);
                    frames_planned++;
                end
            endcase
        end

        if (frames_checked != frames_planned || frames_planned < 15) $fatal(1, "%0d frames checked", frames_checked);
        $display("frames = %0d", frames_checked);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
