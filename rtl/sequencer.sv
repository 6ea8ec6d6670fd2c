// Bring-up sequencer. After reset it waits for the bias, checks transition
// density, acquires in wide gain and shifts to narrow gain once the frequency
// register has settled away from its limit, then declares lock when the votes
// balance and no edge sample strays. Loss of lock retrains, loss of signal
// freezes the loop and retrains with the frequency register cleared, and the
// fifth failed attempt stops in cal_fail.

module sequencer #(
    parameter int BIAS_UPDATES    = 1024,
    parameter int DENSITY_UPDATES = 64,
    parameter int DENSITY_TIMEOUT = 1024,
    parameter int WIDE_MIN        = 3072,
    parameter int WIDE_TIMEOUT    = 12288,
    parameter int NARROW_TIMEOUT  = 8192,
    parameter int WINDOW          = 1024,
    parameter int LOCK_SUM        = 512,
    parameter int UNLOCK_SUM      = 768,
    parameter int LOCK_STRAYS     = 64,
    parameter int UNLOCK_STRAYS   = 256,
    parameter int RAIL_QUIET      = 1024,
    parameter int LOS_ASSERT      = 16,
    parameter int LOS_RELEASE     = 64,
    parameter int RETRAINS        = 4
) (
    input  logic              wclk,
    input  logic              rst_n,
    input  logic              update,
    input  logic signed [1:0] vote,
    input  logic [7:0]        stray_count,
    input  logic              density_ok,
    input  logic              freq_at_limit,
    input  logic [1:0]        mode,
    input  logic              restart,
    output logic              narrow,
    output logic              freeze,
    output logic              clear_freq,
    output logic              lock,
    output logic              loss_of_signal,
    output logic              cal_fail,
    output logic [3:0]        state_code,
    output logic [2:0]        retrains
);

    localparam logic [1:0] MODE_AUTO   = 2'd0;
    localparam logic [1:0] MODE_NARROW = 2'd2;
    localparam logic [1:0] MODE_HOLD   = 2'd3;

    typedef enum logic [3:0] {
        BIAS     = 4'd0,
        DENSITY  = 4'd1,
        WIDE     = 4'd2,
        NARROW   = 4'd3,
        LOCKED   = 4'd4,
        RETRAIN  = 4'd5,
        LOS_WAIT = 4'd6,
        CAL_FAIL = 4'd7,
        MANUAL   = 4'd8
    } state_t;

    state_t             state;
    logic [15:0]        state_count;
    logic [7:0]         good_run, bad_run;
    logic [10:0]        window_count;
    logic signed [11:0] vote_sum, vote_total;
    logic [15:0]        stray_sum, stray_total;
    logic               rail_total;
    logic [10:0]        since_rail;
    logic               rail_in_window;
    logic               window_end, window_pass, window_fail;
    logic               missed;
    logic               window_restart;
    logic [11:0]        vote_magnitude;

    assign state_code = state;

    // lock detector: votes balance within a window, no edge sample strays
    // between equal bits, frequency off its limit
    assign vote_total     = vote_sum + 12'(vote);
    assign stray_total    = (stray_sum > 16'hffff - 16'(stray_count)) ? 16'hffff
                                                                      : stray_sum + 16'(stray_count);
    assign rail_total     = rail_in_window | freq_at_limit;
    assign vote_magnitude = vote_total[11] ? 12'(-vote_total) : 12'(vote_total);
    assign window_end     = update && (window_count == 11'(WINDOW - 1));
    assign window_pass    = window_end && !rail_total && vote_magnitude <= 12'(LOCK_SUM)
                            && stray_total <= 16'(LOCK_STRAYS);
    assign window_fail    = window_end && (rail_total || vote_magnitude > 12'(UNLOCK_SUM)
                            || stray_total > 16'(UNLOCK_STRAYS));

    always_ff @(posedge wclk or negedge rst_n)
        if (!rst_n) begin
            window_count   <= '0;
            vote_sum       <= '0;
            stray_sum      <= '0;
            rail_in_window <= 1'b0;
            since_rail     <= '0;
        end else if (window_restart) begin
            window_count   <= '0;
            vote_sum       <= '0;
            stray_sum      <= '0;
            rail_in_window <= 1'b0;
        end else if (update) begin
            if (freq_at_limit)
                since_rail <= '0;
            else if (since_rail != 11'(RAIL_QUIET))
                since_rail <= since_rail + 11'd1;
            if (window_end) begin
                window_count   <= '0;
                vote_sum       <= '0;
                stray_sum      <= '0;
                rail_in_window <= 1'b0;
            end else begin
                window_count   <= window_count + 11'd1;
                vote_sum       <= vote_total;
                stray_sum      <= stray_total;
                rail_in_window <= rail_total;
            end
        end

    // loss of signal: runs of updates with and without every stream toggling
    always_ff @(posedge wclk or negedge rst_n)
        if (!rst_n) begin
            good_run <= '0;
            bad_run  <= '0;
        end else if (update) begin
            if (density_ok) begin
                bad_run  <= '0;
                good_run <= (good_run == 8'hff) ? good_run : good_run + 8'd1;
            end else begin
                good_run <= '0;
                bad_run  <= (bad_run == 8'hff) ? bad_run : bad_run + 8'd1;
            end
        end

    // steps
    always_ff @(posedge wclk or negedge rst_n)
        if (!rst_n) begin
            state          <= BIAS;
            state_count    <= '0;
            retrains       <= '0;
            lock           <= 1'b0;
            loss_of_signal <= 1'b0;
            cal_fail       <= 1'b0;
            clear_freq     <= 1'b0;
            missed         <= 1'b0;
            window_restart <= 1'b0;
        end else begin
            clear_freq     <= 1'b0;
            window_restart <= 1'b0;

            if (update) begin
                if (bad_run >= 8'(LOS_ASSERT))
                    loss_of_signal <= 1'b1;
                else if (good_run >= 8'(LOS_RELEASE))
                    loss_of_signal <= 1'b0;
            end

            if (mode != MODE_AUTO) begin
                if (state != MANUAL) begin
                    state       <= MANUAL;
                    state_count <= '0;
                    cal_fail    <= 1'b0;
                end
                if (window_pass)
                    lock <= 1'b1;
                else if (window_fail || loss_of_signal)
                    lock <= 1'b0;
            end else if (restart || state == MANUAL) begin
                state       <= DENSITY;
                state_count <= '0;
                retrains    <= '0;
                lock        <= 1'b0;
                cal_fail    <= 1'b0;
            end else if (update) begin
                state_count <= (state_count == 16'hffff) ? state_count : state_count + 16'd1;

                case (state)
                    BIAS:
                        if (state_count == 16'(BIAS_UPDATES - 1)) begin
                            state       <= DENSITY;
                            state_count <= '0;
                        end

                    DENSITY:
                        if (loss_of_signal || state_count >= 16'(DENSITY_TIMEOUT - 1)) begin
                            state          <= LOS_WAIT;
                            state_count    <= '0;
                            loss_of_signal <= 1'b1;
                        end else if (good_run >= 8'(DENSITY_UPDATES)) begin
                            state       <= WIDE;
                            state_count <= '0;
                        end

                    // Leave wide gain only once the frequency register has had
                    // six Kp/Ki time constants and has kept off its limit for a
                    // while. A register on its limit means the offset is beyond
                    // range, and narrow gain would slip.
                    WIDE:
                        if (loss_of_signal) begin
                            state       <= LOS_WAIT;
                            state_count <= '0;
                        end else if (state_count >= 16'(WIDE_MIN - 1) && since_rail == 11'(RAIL_QUIET)) begin
                            state          <= NARROW;
                            state_count    <= '0;
                            window_restart <= 1'b1;
                        end else if (state_count >= 16'(WIDE_TIMEOUT - 1)) begin
                            state       <= RETRAIN;
                            state_count <= '0;
                        end

                    NARROW:
                        if (loss_of_signal) begin
                            state       <= LOS_WAIT;
                            state_count <= '0;
                        end else if (window_pass) begin
                            state       <= LOCKED;
                            state_count <= '0;
                            lock        <= 1'b1;
                            retrains    <= '0;
                            missed      <= 1'b0;
                        end else if (state_count >= 16'(NARROW_TIMEOUT - 1)) begin
                            state       <= RETRAIN;
                            state_count <= '0;
                        end

                    // two failed windows in a row drop lock
                    LOCKED:
                        if (loss_of_signal) begin
                            state       <= LOS_WAIT;
                            state_count <= '0;
                            lock        <= 1'b0;
                        end else if (window_fail && missed) begin
                            state       <= RETRAIN;
                            state_count <= '0;
                            lock        <= 1'b0;
                        end else if (window_end) begin
                            missed <= window_fail;
                        end

                    RETRAIN:
                        if (retrains == 3'(RETRAINS)) begin
                            state    <= CAL_FAIL;
                            cal_fail <= 1'b1;
                        end else begin
                            state       <= WIDE;
                            state_count <= '0;
                            retrains    <= retrains + 3'd1;
                        end

                    // a retrain after loss of signal starts from zero frequency
                    LOS_WAIT:
                        if (!loss_of_signal) begin
                            state       <= WIDE;
                            state_count <= '0;
                            clear_freq  <= 1'b1;
                        end

                    CAL_FAIL:
                        cal_fail <= 1'b1;

                    default: begin
                        state       <= BIAS;
                        state_count <= '0;
                    end
                endcase
            end
        end

    // gains and freeze
    always_comb begin
        narrow = 1'b0;
        freeze = !density_ok;
        if (mode != MODE_AUTO) begin
            narrow = (mode == MODE_NARROW);
            freeze = !density_ok || (mode == MODE_HOLD);
        end else
            case (state)
                NARROW, LOCKED:
                    narrow = 1'b1;
                WIDE: ;
                default:
                    freeze = 1'b1;
            endcase
    end

endmodule
