// Second-order bang-bang filter: phase and frequency accumulators in code steps

module loop_filter (
    input  logic               wclk,
    input  logic               rst_n,
    input  logic               update,
    input  logic signed [1:0]  vote,
    input  logic               narrow,
    input  logic               freeze,
    input  logic               clear_freq,
    input  logic               step_up,
    input  logic               step_down,
    output logic [26:0]        phase,
    output logic signed [22:0] freq,
    output logic               freq_at_limit,
    output logic [6:0]         code_next
);

    localparam int FRACTION = 20;
    localparam logic signed [23:0] FREQ_LIMIT = 24'sd2 <<< FRACTION;

    logic [26:0]        phase_next;
    logic signed [26:0] proportional;
    logic signed [23:0] integral;
    logic signed [23:0] freq_sum;
    logic signed [22:0] freq_next;
    logic               step_up_pending, step_down_pending;

    // narrow: Kp 2^-6, Ki 2^-18 steps; wide: Kp 1, Ki 2^-9
    always_comb begin
        proportional = narrow ? 27'(vote) <<< (FRACTION - 6) : 27'(vote) <<< FRACTION;
        integral     = narrow ? 24'(vote) <<< (FRACTION - 18) : 24'(vote) <<< (FRACTION - 9);
        freq_sum     = 24'(freq) + integral;
        if (freq_sum > FREQ_LIMIT)
            freq_next = 23'(FREQ_LIMIT);
        else if (freq_sum < -FREQ_LIMIT)
            freq_next = 23'(-FREQ_LIMIT);
        else
            freq_next = 23'(freq_sum);
    end

    // phase wraps, frequency saturates
    always_comb begin
        phase_next = phase;
        if (update && !freeze)
            phase_next = phase + 27'(proportional) + 27'(freq);
        else if (update && step_up_pending)
            phase_next = phase + (27'd1 << FRACTION);
        else if (update && step_down_pending)
            phase_next = phase - (27'd1 << FRACTION);
    end

    assign code_next     = phase_next[26:20];
    assign freq_at_limit = (freq == 23'(FREQ_LIMIT)) || (freq == 23'(-FREQ_LIMIT));

    always_ff @(posedge wclk or negedge rst_n)
        if (!rst_n) begin
            phase             <= '0;
            freq              <= '0;
            step_up_pending   <= 1'b0;
            step_down_pending <= 1'b0;
        end else begin
            phase <= phase_next;

            if (clear_freq)
                freq <= '0;
            else if (update && !freeze)
                freq <= freq_next;

            // manual steps only move a frozen loop, one code an update
            if (update) begin
                step_up_pending   <= 1'b0;
                step_down_pending <= 1'b0;
            end
            if (step_up)
                step_up_pending <= 1'b1;
            if (step_down)
                step_down_pending <= 1'b1;
        end

endmodule
