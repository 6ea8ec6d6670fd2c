// Digital loop of the clock-and-data-recovery slice

module cdr_logic (
    input  logic         wclk,
    input  logic         rst_n,
    input  logic [127:0] lines,
    input  logic [3:0]   reg_addr,
    input  logic [31:0]  reg_wdata,
    input  logic         reg_write,
    output logic [31:0]  reg_rdata,
    output logic         rx_clock,
    output logic [127:0] rx_data,
    output logic [127:0] rx_edges,
    output logic         phase_sign_i,
    output logic         phase_sign_q,
    output logic [31:0]  phase_cell,
    output logic         lock,
    output logic         loss_of_signal,
    output logic         cal_fail
);

    logic [127:0]       data, edges;
    logic               pair_valid;
    logic signed [1:0]  vote;
    logic [7:0]         stray_count;
    logic               density_ok, update;
    logic               narrow, freeze, clear_freq, freq_at_limit;
    logic [26:0]        phase;
    logic signed [22:0] freq;
    logic [6:0]         code_next;
    logic [1:0]         mode;
    logic               long_pattern, loopback, restart, clear_counts, inject;
    logic               step_up, step_down;
    logic [3:0]         state_code;
    logic [2:0]         retrains;
    logic               prbs_sync;
    logic [31:0]        prbs_errors, prbs_checked;
    logic [1:0]         reset_sync;
    logic               reset_n;

    // Reset asserts at once and releases two clocks later on a rising edge,
    // so no flip-flop sees its reset removed near a clock edge.
    always_ff @(posedge wclk or negedge rst_n)
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    demux_2to1 u_demux (
        .wclk, .rst_n(reset_n), .lines,
        .data, .edges, .valid(pair_valid)
    );

    // Recovered data and clock. The outputs change as rx_clock falls and hold
    // for one wclk cycle either side of its rising edge.
    always_ff @(posedge wclk or negedge reset_n)
        if (!reset_n) begin
            rx_clock <= 1'b0;
            rx_data  <= '0;
            rx_edges <= '0;
        end else begin
            rx_clock <= !pair_valid;
            if (pair_valid) begin
                rx_data  <= data;
                rx_edges <= edges;
            end
        end

    phase_vote u_vote (
        .wclk, .rst_n(reset_n), .valid(pair_valid), .data, .edges,
        .vote, .stray_count, .density_ok, .update
    );

    sequencer u_sequencer (
        .wclk, .rst_n(reset_n), .update, .vote, .stray_count, .density_ok, .freq_at_limit, .mode, .restart,
        .narrow, .freeze, .clear_freq, .lock, .loss_of_signal, .cal_fail,
        .state_code, .retrains
    );

    loop_filter u_loop (
        .wclk, .rst_n(reset_n), .update, .vote, .narrow, .freeze, .clear_freq, .step_up, .step_down,
        .phase, .freq, .freq_at_limit, .code_next
    );

    phase_code u_code (
        .wclk, .rst_n(reset_n), .code(code_next),
        .sign_i(phase_sign_i), .sign_q(phase_sign_q), .cells(phase_cell)
    );

    prbs u_prbs (
        .wclk, .rst_n(reset_n), .valid(pair_valid), .data, .long_pattern, .loopback, .inject,
        .clear(clear_counts), .sync(prbs_sync), .errors(prbs_errors), .checked(prbs_checked)
    );

    registers u_registers (
        .wclk, .rst_n(reset_n), .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
        .mode, .long_pattern, .loopback, .restart, .clear_counts, .inject, .step_up, .step_down,
        .lock, .loss_of_signal, .cal_fail, .density_ok, .prbs_sync, .retrains, .state_code,
        .phase, .freq, .prbs_errors, .prbs_checked
    );

endmodule
