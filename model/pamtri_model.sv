`timescale 1ns / 1ps

module pamtri_model #(
    // sensor converter
    parameter real R_SENSOR              = 150.0e3,
    parameter real OFFSET_SENSOR         = 0.0,
    // multiple-input converter, Vos input (MS2 low) and Vdsg input (MS2 high)
    parameter real R_VOS                 = 150.0e3,
    parameter real OFFSET_VOS            = 0.0,
    parameter real R_VDSG                = 150.0e3,
    parameter real OFFSET_VDSG           = 0.0,
    parameter real VDSG                  = 0.3,
    // CTAT offset voltage of the held tap about VOS_TEMPERATURE
    parameter real VOS_REF               = 0.7857,
    parameter real VOS_SLOPE             = -2.68e-3,
    parameter real VOS_CURVATURE         = 0.0,
    parameter real VOS_TEMPERATURE       = 27.0,
    // charge-discharge module; each ratio is input over output current at VR and
    // changes by its slope per volt of Cp above VR
    parameter real COPY                  = 1.0,
    parameter real CHARGE_RATIO          = 100.0,
    parameter real CHARGE_RATIO_SLOPE    = 0.0,
    parameter real DISCHARGE_RATIO       = 200.0,
    parameter real DISCHARGE_RATIO_SLOPE = 0.0,
    // time by which the discharge runs early while its mirrors settle after MS2 rises
    parameter real SETTLING              = 0.0,
    parameter real CP                    = 20.0e-12,
    parameter real LEAKAGE               = 0.0,
    // comparator; it falls below VR + TRIP_OFFSET and rises above that plus HYSTERESIS
    parameter real VR                    = 1.0,
    parameter real TRIP_OFFSET           = 0.0,
    parameter real HYSTERESIS            = 0.0,
    parameter real COMPARATOR_DELAY      = 0.0,
    // integration step, s
    parameter real TIME_STEP             = 10.0e-9
) (
    input  logic ms1,
    input  logic ms2,
    input  logic pre,
    input  real  vsen,
    input  real  temperature,
    output logic qout,
    output real  vos
);

    real isen, ios, idsg, imul;
    real icharge, idischarge;
    real vcp = VR;
    logic decision = 1'b0;
    logic cmp = 1'b0;
    logic latch = 1'b0;
    logic settling = 1'b0;
    realtime decision_time = 0.0;

    // CTAT offset voltage
    assign vos = VOS_REF + VOS_SLOPE * (temperature - VOS_TEMPERATURE)
               + VOS_CURVATURE * (temperature - VOS_TEMPERATURE) ** 2;

    // V-I converters, the multiple-input one selected by MS2
    assign isen = (vsen - OFFSET_SENSOR) / R_SENSOR;
    assign ios  = (vos - OFFSET_VOS) / R_VOS;
    assign idsg = (VDSG - OFFSET_VDSG) / R_VDSG;
    assign imul = ms2 ? idsg : ios;

    // mirrors into Cp; neither can reverse its current
    function automatic real charge_current(real difference, real v);
        real current = difference / (CHARGE_RATIO + CHARGE_RATIO_SLOPE * (v - VR));
        return current > 0.0 ? current : 0.0;
    endfunction

    function automatic real discharge_current(real input_current, real v);
        real current = input_current / (DISCHARGE_RATIO + DISCHARGE_RATIO_SLOPE * (v - VR));
        return current > 0.0 ? current : 0.0;
    endfunction

    // discharge latch
    always @(posedge ms2) latch <= 1'b1;
    always @(posedge ms2) settling <= 1'b1;
    always @(negedge ms2) settling <= 1'b0;
    always @(negedge ms2) latch <= 1'b0;
    always @(negedge cmp) latch <= 1'b0;

    assign qout = latch & cmp;

    // Cp, integrated with a fixed step
    always #(TIME_STEP * 1.0e9) begin
        icharge    = ms1 ? charge_current(isen - COPY * imul, vcp) : 0.0;
        idischarge = qout ? discharge_current(imul, vcp) : 0.0;
        if (pre) begin
            vcp = VR;
        end else begin
            vcp = vcp + (icharge - idischarge - LEAKAGE) * TIME_STEP / CP;
        end

        // the settling's charge, taken at the first step of the discharge
        if (settling && qout) begin
            vcp = vcp - idischarge * SETTLING / CP;
            settling = 1'b0;
        end

        // comparator with hysteresis, output after its delay
        if (!decision && vcp > VR + TRIP_OFFSET + HYSTERESIS) begin
            decision = 1'b1;
            decision_time = $realtime;
        end else if (decision && vcp < VR + TRIP_OFFSET) begin
            decision = 1'b0;
            decision_time = $realtime;
        end
        if (cmp != decision && $realtime - decision_time >= COMPARATOR_DELAY * 1.0e9 - 1.0e-3) begin
            cmp = decision;
        end
    end

endmodule
