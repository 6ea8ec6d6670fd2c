// Interpolator code to sign and cells lines, registered so the lines never glitch

module phase_code (
    input  logic        wclk,
    input  logic        rst_n,
    input  logic [6:0]  code,
    output logic        sign_i,
    output logic        sign_q,
    output logic [31:0] cells
);

    logic [1:0]  quadrant;
    logic [4:0]  position;
    logic [31:0] filled;

    assign quadrant = code[6:5];
    assign position = code[4:0];

    // cells below the position sit on Q
    assign filled = (32'd1 << position) - 32'd1;

    // Odd quadrants count the cells down, so each step moves one cells and
    // the side that empties at a quadrant crossing flips its sign in the
    // same step.
    always_ff @(posedge wclk or negedge rst_n)
        if (!rst_n) begin
            sign_i <= 1'b0;
            sign_q <= 1'b0;
            cells   <= '0;
        end else begin
            sign_i <= quadrant[1] ^ quadrant[0];
            sign_q <= quadrant[1];
            cells   <= quadrant[0] ? ~filled : filled;
        end

endmodule
