`timescale 1ns / 1ps

module pamtri_sequencer #(
    parameter int HOLD_CLOCKS      = 100,
    parameter int SYNC_STAGES      = 2,
    parameter int PRECHARGE_CLOCKS = 16
) (
    input  logic       clk,
    input  logic       reset,
    input  logic       sw,
    input  logic       qout,
    output logic       ms1,
    output logic       ms2,
    output logic       pre,
    output logic       frame_valid,
    output logic       overrange,
    output logic [8:0] count
);

    typedef enum logic [2:0] {
        WAIT_LOW,
        ARMED,
        CHARGE,
        HANDOVER,
        SECOND_HIGH,
        SECOND_LOW,
        COUNT,
        PRECHARGE
    } state_t;

    localparam int CLOCK_BITS = $clog2(HOLD_CLOCKS + PRECHARGE_CLOCKS + 1);

    state_t                  state;
    logic [1:0]              reset_meta;
    logic                    reset_sync;
    logic [SYNC_STAGES-1:0]  sw_meta;
    logic [SYNC_STAGES-1:0]  qout_meta;
    logic                    sw_sync;
    logic                    qout_sync;
    logic                    armed;
    logic                    charging;
    logic                    hold;
    logic                    precharge;
    logic                    after_precharge;
    logic [CLOCK_BITS-1:0]   clocks;
    logic                    hold_end;
    logic                    window;
    logic [8:0]              pulse;
    logic [9:0]              pulse_total;

    // reset synchroniser
    // RESET is asserted asynchronously and released on a clock edge, so no register leaves
    // reset inside its recovery window
    always_ff @(posedge clk or posedge reset) begin
        if (reset) reset_meta <= '1;
        else       reset_meta <= {reset_meta[0], 1'b0};
    end

    assign reset_sync = reset_meta[1];

    // synchronisers
    always_ff @(posedge clk or posedge reset_sync) begin
        // sw is taken as high out of reset, so a frame can only start at a genuine rising edge
        if (reset_sync) begin
            sw_meta   <= '1;
            qout_meta <= '0;
        end else begin
            sw_meta   <= {sw_meta[SYNC_STAGES-2:0], sw};
            qout_meta <= {qout_meta[SYNC_STAGES-2:0], qout};
        end
    end

    assign sw_sync   = sw_meta[SYNC_STAGES-1];
    assign qout_sync = qout_meta[SYNC_STAGES-1];

    // frame state
    always_ff @(posedge clk or posedge reset_sync) begin
        if (reset_sync) begin
            state           <= WAIT_LOW;
            armed           <= 1'b0;
            charging        <= 1'b0;
            hold            <= 1'b0;
            precharge       <= 1'b0;
            after_precharge <= 1'b1;
            frame_valid     <= 1'b0;
            overrange       <= 1'b0;
            count           <= '0;
            clocks          <= '0;
        end else begin
            case (state)
                WAIT_LOW: begin
                    if (!sw_sync) begin
                        armed <= 1'b1;
                        state <= ARMED;
                    end
                end

                ARMED: begin
                    if (sw_sync) begin
                        charging <= 1'b1;
                        state    <= CHARGE;
                    end
                end

                CHARGE: begin
                    if (!sw_sync) begin
                        hold  <= 1'b1;
                        state <= HANDOVER;
                    end
                end

                // hold is already high here, so dropping the sw-driven term cannot glitch ms2
                HANDOVER: begin
                    armed    <= 1'b0;
                    charging <= 1'b0;
                    state    <= SECOND_HIGH;
                end

                SECOND_HIGH: begin
                    if (sw_sync) state <= SECOND_LOW;
                end

                SECOND_LOW: begin
                    if (!sw_sync) begin
                        clocks <= CLOCK_BITS'(SYNC_STAGES + 2);
                        state <= COUNT;
                    end
                end

                COUNT: begin
                    if (hold_end) begin
                        hold        <= 1'b0;
                        overrange   <= qout_sync;
                        frame_valid <= !qout_sync && !after_precharge;
                        clocks      <= '0;
                        count       <= pulse_total[9] ? 9'd511 : pulse_total[8:0];
                        if (qout_sync) begin
                            precharge <= 1'b1;
                            state     <= PRECHARGE;
                        end else begin
                            after_precharge <= 1'b0;
                            armed           <= 1'b1;
                            state           <= ARMED;
                        end
                    end else begin
                        clocks <= clocks + 1'b1;
                    end
                end

                PRECHARGE: begin
                    if (clocks == CLOCK_BITS'(PRECHARGE_CLOCKS - 1)) begin
                        precharge       <= 1'b0;
                        after_precharge <= 1'b1;
                        clocks          <= '0;
                        state           <= WAIT_LOW;
                    end else begin
                        clocks <= clocks + 1'b1;
                    end
                end

                default: state <= WAIT_LOW;
            endcase
        end
    end

    // qout counter
    assign hold_end = state == COUNT && clocks == CLOCK_BITS'(HOLD_CLOCKS);

    // the first qout sample after sw falls is seen while the state is still CHARGE, so the window opens there
    assign window = hold || (state == CHARGE && !sw_sync);

    always_ff @(posedge clk or posedge reset_sync) begin
        if (reset_sync) begin
            pulse <= '0;
        end else if (hold_end) begin
            pulse <= '0;
        end else if (window && qout_sync && pulse != 9'd511) begin
            pulse <= pulse + 1'b1;
        end
    end

    // an overrange pulse stays high until ms2 falls, so while qout_sync is high at the end of the
    // hold the samples not yet through the synchroniser are counted as high
    assign pulse_total = {1'b0, pulse} + (qout_sync ? 10'(SYNC_STAGES + 1) : 10'd0);

    // phase outputs
    // ms1 and the rising edge of ms2 follow sw directly, so the charge time is exactly the sw high time
    assign ms1 = sw & armed;
    assign ms2 = ~sw & charging | hold;
    assign pre = reset_sync | precharge;

endmodule
