// pavpierce start-up sequencer

module pavpierce_seq #(
    // 32 cycles of 31.25 ns, 1.0 us: the bias bench's slowest settling with margin
    parameter int SETTLE = 32,
    // 5 cycles, 156 ns: the start-up row's 150 ns
    parameter int START = 5
) (
    input  logic clk,
    input  logic rst_n,
    input  logic run,
    output logic bias_en,
    output logic osc_en,
    output logic ready
);

    typedef enum logic [2:0] {
        OFF,
        BIAS,
        START_UP,
        RUNNING,
        STOP
    } state_t;

    localparam int COUNT_BITS = $clog2((SETTLE > START ? SETTLE : START) + 1);

    state_t state;
    state_t next_state;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] next_count;

    // next state
    always_comb begin
        next_state = state;
        next_count = count;
        case (state)
            OFF: begin
                if (run) begin
                    next_state = BIAS;
                    next_count = COUNT_BITS'(SETTLE - 1);
                end
            end
            BIAS: begin
                if (!run) begin
                    next_state = OFF;
                end else if (count == '0) begin
                    next_state = START_UP;
                    next_count = COUNT_BITS'(START - 1);
                end else begin
                    next_count = count - 1'b1;
                end
            end
            START_UP: begin
                if (!run) begin
                    next_state = STOP;
                end else if (count == '0) begin
                    next_state = RUNNING;
                end else begin
                    next_count = count - 1'b1;
                end
            end
            RUNNING: begin
                if (!run) begin
                    next_state = STOP;
                end
            end
            // The bias stays on for one cycle after osc_en falls, so the current returns to the dummy first.
            STOP: begin
                next_state = OFF;
            end
            default: begin
                next_state = OFF;
            end
        endcase
    end

    // state and registered outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            count <= '0;
            bias_en <= 1'b0;
            osc_en <= 1'b0;
            ready <= 1'b0;
        end else begin
            state <= next_state;
            count <= next_count;
            bias_en <= next_state != OFF;
            osc_en <= next_state == START_UP || next_state == RUNNING;
            ready <= next_state == RUNNING;
        end
    end

endmodule
