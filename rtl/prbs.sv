// PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1) generator and checker,
// 128 bits an update. The checker searches by predicting each bit from the
// received ones, and once a whole update fits it runs from its own reference,
// so every wrong bit counts once. More than 32 errors in one update drop sync.
// The generator runs in loopback, where it feeds the checker.

module prbs (
    input  logic         wclk,
    input  logic         rst_n,
    input  logic         valid,
    input  logic [127:0] data,
    input  logic         long_pattern,
    input  logic         loopback,
    input  logic         inject,
    input  logic         clear,
    output logic         sync,
    output logic [31:0]  errors,
    output logic [31:0]  checked
);

    // 31 bits of PRBS7 from the all-ones state, oldest bit in bit 0
    localparam logic [30:0] SEED7  = 31'h4f14_3040;
    localparam logic [30:0] SEED31 = '1;

    // 31 bits of history, oldest first, then the next 128 bits of the pattern.
    // PRBS7 also obeys x^28 + x^24 + 1, the fourth power of its polynomial,
    // which lets both patterns be extended in wide slices. The history must
    // be a piece of the pattern for that to hold.
    function automatic logic [158:0] extend(input logic [30:0] head, input logic pattern31);
        logic [186:0] run;
        run = {156'b0, head};
        if (pattern31) begin
            run[58:31]   = run[27:0]    ^ run[30:3];
            run[86:59]   = run[55:28]   ^ run[58:31];
            run[114:87]  = run[83:56]   ^ run[86:59];
            run[142:115] = run[111:84]  ^ run[114:87];
            run[170:143] = run[139:112] ^ run[142:115];
        end else begin
            run[54:31]   = run[26:3]    ^ run[30:7];
            run[78:55]   = run[50:27]   ^ run[54:31];
            run[102:79]  = run[74:51]   ^ run[78:55];
            run[126:103] = run[98:75]   ^ run[102:79];
            run[150:127] = run[122:99]  ^ run[126:103];
            run[174:151] = run[146:123] ^ run[150:127];
        end
        return run[158:0];
    endfunction

    logic [30:0]  generator_state;
    logic         generator_long;
    logic [127:0] generated;
    logic         inject_pending;

    logic [127:0] received;
    logic [30:0]  history;
    logic         history_valid;
    logic [30:0]  reference;

    // The pattern and the counts are worked out inside the clocked blocks, so
    // that a simulator evaluates them once an update.

    // generator, seeded again whenever the pattern changes
    always_ff @(posedge wclk or negedge rst_n) begin : generate_pattern
        logic [158:0] next_run;
        if (!rst_n) begin
            next_run = '0;
            generator_state <= SEED7;
            generator_long  <= 1'b0;
            generated       <= '0;
            inject_pending  <= 1'b0;
        end else begin
            if (inject)
                inject_pending <= 1'b1;
            if (generator_long != long_pattern) begin
                generator_long  <= long_pattern;
                generator_state <= long_pattern ? SEED31 : SEED7;
            end else if (valid && loopback) begin
                next_run = extend(generator_state, generator_long);
                generator_state <= next_run[158:128];
                generated       <= next_run[158:31] ^ {127'b0, inject_pending};
                inject_pending  <= inject;
            end
        end
    end

    // checker
    assign received = loopback ? generated : data;

    always_ff @(posedge wclk or negedge rst_n) begin : compare
        logic [158:0] received_run, expected_run;
        logic [127:0] predicted;
        logic [7:0]   mismatches, wrong_bits;
        if (!rst_n) begin
            received_run  = '0;
            expected_run  = '0;
            predicted     = '0;
            mismatches    = '0;
            wrong_bits    = '0;
            history       <= '0;
            history_valid <= 1'b0;
            reference     <= '0;
            sync          <= 1'b0;
            errors        <= '0;
            checked       <= '0;
        end else begin
            if (clear) begin
                errors  <= '0;
                checked <= '0;
            end

            if (valid) begin
                history       <= received[127:97];
                history_valid <= 1'b1;

                if (!sync) begin
                    received_run = {received, history};
                    predicted    = long_pattern ? received_run[127:0] ^ received_run[130:3]
                                                : received_run[151:24] ^ received_run[152:25];
                    mismatches   = cdr_package::ones(predicted ^ received);
                    if (history_valid && mismatches == 8'd0 && received != '0) begin
                        sync      <= 1'b1;
                        reference <= received[127:97];
                    end
                end else begin
                    expected_run = extend(reference, long_pattern);
                    wrong_bits   = cdr_package::ones(expected_run[158:31] ^ received);
                    reference   <= expected_run[158:128];
                    if (wrong_bits > 8'd32)
                        sync <= 1'b0;
                    if (!clear) begin
                        errors  <= (errors > 32'hffff_ffff - 32'(wrong_bits)) ? 32'hffff_ffff
                                                                              : errors + 32'(wrong_bits);
                        checked <= (checked == 32'hffff_ffff) ? checked : checked + 32'd1;
                    end
                end
            end
        end
    end

endmodule
