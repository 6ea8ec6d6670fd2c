// Word capture and 2:1 demultiplexer, 155.52 MHz words into 77.76 MHz updates

module demux_2to1 (
    input  logic         wclk,
    input  logic         rst_n,
    input  logic [127:0] lines,
    output logic [127:0] data,
    output logic [127:0] edges,
    output logic         valid
);

    logic [127:0] captured;
    logic [63:0]  word_data, word_edges;
    logic [63:0]  first_data, first_edges;
    logic         second;

    // The demux_1to8 word registers change after the rising edge and are
    // steady around the falling edge, so the lines are taken on the falling
    // edge. The path to the next rising edge is half a cycle.
    always_ff @(negedge wclk or negedge rst_n)
        if (!rst_n)
            captured <= '0;
        else
            captured <= lines;

    // bit order of one word: line n holds frame position p, q<b> is frame b
    for (genvar b = 0; b < 8; b++) begin : frame
        for (genvar p = 0; p < 8; p++) begin : position
            localparam int LINE = (p % 2 == 1) ? p / 2 : 4 + p / 2;
            assign word_data[8*b + p]  = captured[8*LINE + b];
            assign word_edges[8*b + p] = captured[64 + 8*LINE + b];
        end
    end

    // pair two words, the earlier in the low half
    always_ff @(posedge wclk or negedge rst_n)
        if (!rst_n) begin
            second      <= 1'b0;
            valid       <= 1'b0;
            first_data  <= '0;
            first_edges <= '0;
            data        <= '0;
            edges       <= '0;
        end else begin
            second <= !second;
            valid  <= second;
            if (!second) begin
                first_data  <= word_data;
                first_edges <= word_edges;
            end else begin
                data  <= {word_data, first_data};
                edges <= {word_edges, first_edges};
            end
        end

endmodule
