// Arm sequencer that ties store and holds to vrest, lets the detectors acquire rest, then flags ready.
`timescale 1ns / 1ps

module kawmon_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic arm,
    input  logic range_in,
    output logic reset_store,
    output logic reset_hold,
    output logic preset,
    output logic range,
    output logic ready
);

    localparam logic [4:0] RESET_CYCLES   = 5'd5;
    localparam logic [4:0] PRESET_CYCLES  = 5'd4;  // the far plates float one cycle before the holds are released
    localparam logic [4:0] ACQUIRE_CYCLES = 5'd20;
    localparam logic [4:0] SETTLE_CYCLES  = 5'd10;

    typedef enum logic [2:0] {
        IDLE,
        RESET,
        ACQUIRE,
        SETTLE,
        ARMED
    } state_t;

    state_t     state;
    logic [4:0] count;
    logic [1:0] arm_sync;  // arm comes from the host clock domain
    logic       arm_last;
    logic       start;
    logic       step_done;

    // ARM SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            arm_sync <= 2'b00;
            arm_last <= 1'b0;
        end else begin
            arm_sync <= {arm_sync[0], arm};
            arm_last <= arm_sync[1];
        end
    end

    assign start = arm_sync[1] && !arm_last;

    always_comb begin
        case (state)
            RESET:   step_done = (count == RESET_CYCLES - 5'd1);
            ACQUIRE: step_done = (count == ACQUIRE_CYCLES - 5'd1);
            SETTLE:  step_done = (count == SETTLE_CYCLES - 5'd1);
            default: step_done = 1'b0;
        endcase
    end

    // STEP SEQUENCE
    // Every output is a flop set on a state change, so no decode glitch reaches an analog switch.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            count       <= '0;
            range       <= 1'b0;
            reset_store <= 1'b1;
            reset_hold  <= 1'b1;
            preset      <= 1'b1;
            ready       <= 1'b0;
        end else if (start) begin
            state       <= RESET;
            count       <= '0;
            range       <= range_in;
            reset_store <= 1'b1;
            reset_hold  <= 1'b1;
            preset      <= 1'b1;
            ready       <= 1'b0;
        end else if (step_done) begin
            count <= '0;
            case (state)
                RESET: begin
                    state      <= ACQUIRE;
                    reset_hold <= 1'b0;
                end
                ACQUIRE: begin
                    state       <= SETTLE;
                    reset_store <= 1'b0;
                end
                default: begin
                    state <= ARMED;
                    ready <= 1'b1;
                end
            endcase
        end else if (state != IDLE && state != ARMED) begin
            count <= count + 5'd1;
            if (state == RESET && count == PRESET_CYCLES - 5'd1)
                preset <= 1'b0;
        end
    end

endmodule
