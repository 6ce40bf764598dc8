`timescale 1ns / 1ps

module pamtri_sequencer #(
    parameter int HOLD_CLOCKS      = 100,
    parameter int SYNC_STAGES      = 2,
    parameter int PRECHARGE_CLOCKS = 16
) (
    input  logic clk,
    input  logic reset,
    input  logic sw,
    input  logic qout,
    output logic ms1,
    output logic ms2,
    output logic pre,
    output logic frame_valid,
    output logic overrange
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

    localparam int COUNT_BITS = $clog2(HOLD_CLOCKS + PRECHARGE_CLOCKS + 1);

    state_t                  state;
    logic [SYNC_STAGES-1:0]  sw_meta;
    logic [SYNC_STAGES-1:0]  qout_meta;
    logic                    sw_sync;
    logic                    qout_sync;
    logic                    armed;
    logic                    charging;
    logic                    hold;
    logic                    precharge;
    logic                    after_precharge;
    logic [COUNT_BITS-1:0]   count;

    // synchronisers
    always_ff @(posedge clk or posedge reset) begin
        // sw is taken as high out of reset, so a frame can only start at a genuine rising edge
        if (reset) begin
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
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            state           <= WAIT_LOW;
            armed           <= 1'b0;
            charging        <= 1'b0;
            hold            <= 1'b0;
            precharge       <= 1'b0;
            after_precharge <= 1'b1;
            frame_valid     <= 1'b0;
            overrange       <= 1'b0;
            count           <= '0;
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
                        count <= COUNT_BITS'(SYNC_STAGES + 2);
                        state <= COUNT;
                    end
                end

                COUNT: begin
                    if (count == COUNT_BITS'(HOLD_CLOCKS)) begin
                        hold        <= 1'b0;
                        overrange   <= qout_sync;
                        frame_valid <= !qout_sync && !after_precharge;
                        count       <= '0;
                        if (qout_sync) begin
                            precharge <= 1'b1;
                            state     <= PRECHARGE;
                        end else begin
                            after_precharge <= 1'b0;
                            armed           <= 1'b1;
                            state           <= ARMED;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                PRECHARGE: begin
                    if (count == COUNT_BITS'(PRECHARGE_CLOCKS - 1)) begin
                        precharge       <= 1'b0;
                        after_precharge <= 1'b1;
                        count           <= '0;
                        state           <= WAIT_LOW;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                default: state <= WAIT_LOW;
            endcase
        end
    end

    // phase outputs
    // ms1 and the rising edge of ms2 follow sw directly, so the charge time is exactly the sw high time
    assign ms1 = sw & armed;
    assign ms2 = ~sw & charging | hold;
    assign pre = reset | precharge;

endmodule
