`timescale 1ns / 1ps

module pamtri_sequencer_reset_tb;

    localparam real CLOCK_PERIOD = 4000.0;
    localparam real SW_PERIOD    = 1.0e6;
    localparam real SETTLE       = 100.0;

    logic       clk   = 1'bx;
    logic       reset = 1'bx;
    logic       sw    = 1'bx;
    logic       qout  = 1'bx;
    logic       ms1, ms2, pre, frame_valid, overrange;
    logic [8:0] count;

    int  unknown_outputs = 0;
    int  checked_edges = 0;
    int  pulse_clocks = 100;
    bit  checking = 1'b0;
    bit  started = 1'b0;

    pamtri_sequencer dut (
        .clk        (clk),
        .reset      (reset),
        .sw         (sw),
        .qout       (qout),
        .ms1        (ms1),
        .ms2        (ms2),
        .pre        (pre),
        .frame_valid(frame_valid),
        .overrange  (overrange),
        .count      (count)
    );

    // clock, unknown until 1 us into reset
    initial begin
        #(3000.0);
        clk = 1'b0;
        forever #(CLOCK_PERIOD / 2) clk = ~clk;
    end

    // sw edges fall halfway between rising clock edges
    initial begin
        wait (started);
        forever begin
            sw = 1'b1;
            #(SW_PERIOD / 2);
            sw = 1'b0;
            #(SW_PERIOD / 2);
        end
    end

    // pulse: qout rises 100 ns after ms2 and falls after pulse_clocks or with ms2
    always @(posedge ms2) if (started) begin
        #(SETTLE) qout = 1'b1;
        #(pulse_clocks * CLOCK_PERIOD) qout = 1'b0;
    end
    always @(negedge ms2) if (started) #(SETTLE) qout = 1'b0;

    function automatic int unknown_bits(input logic [13:0] bits);
        int n = 0;
        for (int i = 0; i < 14; i++) begin
            if (bits[i] === 1'bx || bits[i] === 1'bz) n++;
        end
        return n;
    endfunction

    always @(clk) begin
        if (checking && (clk === 1'b0 || clk === 1'b1)) begin
            int n;
            n = unknown_bits({ms1, ms2, pre, frame_valid, overrange, count});
            if (n > 0 && unknown_outputs < 20) begin
                $display("%0.3f us: %0d unknown output bits (ms1 %b ms2 %b pre %b valid %b overrange %b count %b)",
                         $realtime / 1.0e3, n, ms1, ms2, pre, frame_valid, overrange, count);
            end
            unknown_outputs += n;
            checked_edges++;
        end
    end

    initial begin
        #(40.0e6);
        $fatal(1, "no end after 40 ms");
    end

    task automatic wait_frames(input int frames);
        repeat (frames) begin
            @(posedge ms2);
            @(negedge ms2);
        end
    endtask

    // reset 0.2 ms into a phase, checked once it has propagated
    task automatic reset_mid_phase(input logic discharge);
        if (discharge) @(posedge ms2);
        else           @(posedge ms1);
        #(0.2e6);
        checking = 1'b0;
        reset = 1'b1;
        #(SETTLE);
        checking = 1'b1;
        #(30.0e3);
        reset = 1'b0;
        wait_frames(2);
    endtask

    initial begin
        // every input unknown, then reset asserted while they still are
        #(1000.0);
        reset = 1'b1;
        #(40.0e3);
        sw   = 1'b0;
        qout = 1'b0;
        #(20.0e3);
        reset = 1'b0;
        checking = 1'b1;
        #(38.0e3);
        started = 1'b1;

        // two frames, an overrange frame with its precharge, then two more
        wait_frames(2);
        pulse_clocks = 400;
        wait_frames(1);
        pulse_clocks = 100;
        wait_frames(2);

        // reset in the middle of the discharge phase, then of the charge phase
        reset_mid_phase(1'b1);
        reset_mid_phase(1'b0);


        // a missing clock or frame leaves too few checked edges, which must not read as a pass
        if (checked_edges < 5000) begin
            $fatal(1, "only %0d clock edges checked", checked_edges);
        end
        $display("checked clock edges: %0d", checked_edges);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
