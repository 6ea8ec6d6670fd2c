// Alexander early/late vote and per-sampler transition check over one update

module phase_vote (
    input  logic               wclk,
    input  logic               rst_n,
    input  logic               valid,
    input  logic [127:0]       data,
    input  logic [127:0]       edges,
    output logic signed [1:0]  vote,
    output logic [7:0]         stray_count,
    output logic               density_ok,
    output logic               update
);

    logic         last_data, last_edge;
    logic [128:0] bits;
    logic [127:0] samples;
    logic [127:0] changes, early, late, strays;
    logic [3:0]   toggled;

    // bit pairs, the first one straddling the previous update
    assign bits    = {data, last_data};
    assign samples = {edges[126:0], last_edge};

    assign changes     = bits[127:0] ^ bits[128:1];
    assign early       = changes & ~(samples ^ bits[127:0]);
    assign late        = changes & (samples ^ bits[127:0]);

    // An edge sample that differs from two equal bits around it cannot happen
    // while the data samplers sit in the eye. It marks a slipping loop, whose
    // votes average out and hide it.
    assign strays      = ~changes & (samples ^ bits[127:0]);

    // Even bits come from D1 and E1, odd bits from D0 and E0. Each sampler's
    // own stream must toggle within the update, so a dead input with offset
    // samplers (D0 stuck at 0, D1 at 1) fails even though the data alternates.
    localparam logic [125:0] EVEN = {63{2'b01}};

    logic [125:0] data_steps, edge_steps;

    assign data_steps = data[127:2] ^ data[125:0];
    assign edge_steps = edges[127:2] ^ edges[125:0];
    assign toggled    = {|(edge_steps & ~EVEN), |(edge_steps & EVEN),
                         |(data_steps & ~EVEN), |(data_steps & EVEN)};

    // The counts are taken inside the clocked block so that a simulator works
    // them out once an update rather than on every change of their inputs.
    always_ff @(posedge wclk or negedge rst_n) begin : count
        logic [7:0] early_count, late_count;
        if (!rst_n) begin
            early_count = '0;
            late_count  = '0;
            last_data  <= 1'b0;
            last_edge  <= 1'b0;
            vote       <= '0;
            stray_count <= '0;
            density_ok <= 1'b0;
            update     <= 1'b0;
        end else begin
            update <= valid;
            if (valid) begin
                early_count = cdr_package::ones(early);
                late_count  = cdr_package::ones(late);
                stray_count <= cdr_package::ones(strays);
                last_data  <= data[127];
                last_edge  <= edges[127];
                density_ok <= &toggled;
                if (early_count > late_count)
                    vote <= 2'sd1;
                else if (late_count > early_count)
                    vote <= -2'sd1;
                else
                    vote <= 2'sd0;
            end
        end
    end

endmodule
