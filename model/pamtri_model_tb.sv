`timescale 1ns / 1ps

module pamtri_model_tb;

    localparam real CLOCK_PERIOD = 4000.0;
    localparam real SW_PERIOD    = 1.0e6;
    localparam real SW_START     = 1.0e5;
    localparam int  HOLD_CLOCKS  = 100;
    localparam int  PRECHARGE_CLOCKS = 16;

    logic clk = 1'b0;
    logic ms1 = 1'b0;
    logic ms2 = 1'b0;
    logic pre = 1'b1;
    logic qout;
    real vsen = 0.0;
    real vre = 0.0;
    real ph = 7.0;
    real sensor_temperature = 27.0;
    real die_temperature = 27.0;
    real vg, vos;

    pamtri_model model (
        .ms1(ms1), .ms2(ms2), .pre(pre), .vsen(vsen), .temperature(die_temperature),
        .qout(qout), .vos(vos)
    );

    pamtri_isfet isfet (.vre(vre), .ph(ph), .temperature(sensor_temperature), .vg(vg));

    // 250 kHz clock, rising at 2 us + k 4 us
    initial begin
        #(CLOCK_PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(CLOCK_PERIOD / 2);
            clk = 1'b0;
            #(CLOCK_PERIOD / 2);
        end
    end

    // pulse and count of one frame
    realtime rise_time, fall_time;
    int count;
    logic pulsed;

    always @(posedge qout) begin
        rise_time = $realtime;
        pulsed = 1'b1;
    end
    always @(negedge qout) fall_time = $realtime;
    always @(posedge clk) if (qout) count++;

    // each stimulus line is one frame: KIND VALUE SENSOR_TEMPERATURE DIE_TEMPERATURE, KIND
    // being vsen (VALUE in V), input (VALUE in V above the model's own Vos) or ph (VALUE in
    // pH, VSEN from the ISFET on +vre)
    string path;
    string kind;
    real value;
    int file, fields, frame;
    logic after_precharge;
    logic overrange;

    initial begin
        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus=FILE");
        if (!$value$plusargs("vre=%f", vre)) vre = 0.0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);

        // reset precharges Cp until the first frame
        #(0.5 * SW_START);
        pre = 1'b0;
        after_precharge = 1'b1;
        frame = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%s %f %f %f\n", kind, value, sensor_temperature, die_temperature);
            if (fields == -1) break;
            if (fields != 4 || (kind != "vsen" && kind != "input" && kind != "ph")) begin
                $fatal(1, "%s: frame %0d is not KIND VALUE TEMPERATURE TEMPERATURE", path, frame);
            end
            if (kind == "ph") ph = value;
            #1;
            if (kind == "vsen") vsen = value;
            else if (kind == "input") vsen = vos + value;
            else vsen = vg;

            // charge for the SW high phase, discharge to 100 clocks after the second SW fall
            if ($realtime > SW_START + 2.0 * SW_PERIOD * frame) $fatal(1, "frame %0d starts late", frame);
            #(SW_START + 2.0 * SW_PERIOD * frame - $realtime);
            count = 0;
            pulsed = 1'b0;
            ms1 = 1'b1;
            #(SW_PERIOD / 2);
            ms1 = 1'b0;
            ms2 = 1'b1;
            #(SW_PERIOD);
            repeat (HOLD_CLOCKS) @(posedge clk);
            overrange = qout;
            ms2 = 1'b0;
            $display("frame %0d valid=%0d input=%s value=%.6f sensor_temperature=%.3f die_temperature=%.3f vsen=%.6f vos=%.6f tpw_us=%.4f count=%0d overrange=%0d no_pulse=%0d",
                     frame, !after_precharge && !overrange, kind, value, sensor_temperature, die_temperature, vsen, vos,
                     pulsed && !overrange ? (fall_time - rise_time) / 1.0e3 : 0.0, count, overrange, !pulsed);

            // an overrange frame is followed by a precharge, as in the sequencer
            after_precharge = overrange;
            if (overrange) begin
                pre = 1'b1;
                repeat (PRECHARGE_CLOCKS) @(posedge clk);
                pre = 1'b0;
            end
            frame++;
        end
        $fclose(file);
        $display("frames = %0d", frame);
        $finish;
    end

endmodule
