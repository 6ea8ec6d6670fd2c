// Control and status registers on the word clock

module registers (
    input  logic               wclk,
    input  logic               rst_n,
    input  logic [3:0]         reg_addr,
    input  logic [31:0]        reg_wdata,
    input  logic               reg_write,
    output logic [31:0]        reg_rdata,

    output logic [1:0]         mode,
    output logic               long_pattern,
    output logic               loopback,
    output logic               restart,
    output logic               clear_counts,
    output logic               inject,
    output logic               step_up,
    output logic               step_down,

    input  logic               lock,
    input  logic               loss_of_signal,
    input  logic               cal_fail,
    input  logic               density_ok,
    input  logic               prbs_sync,
    input  logic [2:0]         retrains,
    input  logic [3:0]         state_code,
    input  logic [26:0]        phase,
    input  logic signed [22:0] freq,
    input  logic [31:0]        prbs_errors,
    input  logic [31:0]        prbs_checked
);

    localparam logic [3:0] CONTROL      = 4'h0;
    localparam logic [3:0] COMMAND      = 4'h1;
    localparam logic [3:0] STATUS       = 4'h2;
    localparam logic [3:0] PHASE        = 4'h3;
    localparam logic [3:0] FREQUENCY    = 4'h4;
    localparam logic [3:0] PRBS_ERRORS  = 4'h5;
    localparam logic [3:0] PRBS_CHECKED = 4'h6;
    localparam logic [3:0] IDENTITY     = 4'hf;

    localparam logic [31:0] IDENTITY_VALUE = 32'hb7c0_0001;
    localparam logic [1:0]  MODE_HOLD      = 2'd3;

    logic write_command;

    assign write_command = reg_write && reg_addr == COMMAND;

    always_ff @(posedge wclk or negedge rst_n)
        if (!rst_n) begin
            mode         <= 2'd0;
            long_pattern <= 1'b0;
            loopback     <= 1'b0;
        end else if (reg_write && reg_addr == CONTROL) begin
            mode         <= reg_wdata[1:0];
            long_pattern <= reg_wdata[4];
            loopback     <= reg_wdata[5];
        end

    // command bits last one clock
    always_ff @(posedge wclk or negedge rst_n)
        if (!rst_n) begin
            restart      <= 1'b0;
            clear_counts <= 1'b0;
            inject       <= 1'b0;
            step_up      <= 1'b0;
            step_down    <= 1'b0;
        end else begin
            restart      <= write_command && reg_wdata[0];
            clear_counts <= write_command && reg_wdata[1];
            inject       <= write_command && reg_wdata[2];
            step_up      <= write_command && reg_wdata[3] && mode == MODE_HOLD;
            step_down    <= write_command && reg_wdata[4] && mode == MODE_HOLD;
        end

    // read data one clock after the address
    always_ff @(posedge wclk or negedge rst_n)
        if (!rst_n)
            reg_rdata <= '0;
        else
            case (reg_addr)
                CONTROL:      reg_rdata <= {26'b0, loopback, long_pattern, 2'b0, mode};
                STATUS:       reg_rdata <= {20'b0, state_code, retrains, prbs_sync, density_ok,
                                            cal_fail, loss_of_signal, lock};
                PHASE:        reg_rdata <= {5'b0, phase};
                FREQUENCY:    reg_rdata <= 32'(freq);
                PRBS_ERRORS:  reg_rdata <= prbs_errors;
                PRBS_CHECKED: reg_rdata <= prbs_checked;
                IDENTITY:     reg_rdata <= IDENTITY_VALUE;
                default:      reg_rdata <= '0;
            endcase

endmodule
