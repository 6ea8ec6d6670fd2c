// Shared functions of the loop logic

package cdr_package;

    // ones in a 128-bit vector, summed in a tree of fields
    function automatic logic [7:0] ones(input logic [127:0] bits);
        logic [127:0] sum;
        sum = (bits & {64{2'b01}}) + ((bits >> 1) & {64{2'b01}});
        sum = (sum & {32{4'h3}}) + ((sum >> 2) & {32{4'h3}});
        sum = (sum & {16{8'h0f}}) + ((sum >> 4) & {16{8'h0f}});
        sum = (sum & {8{16'h00ff}}) + ((sum >> 8) & {8{16'h00ff}});
        sum = (sum & {4{32'h0000_ffff}}) + ((sum >> 16) & {4{32'h0000_ffff}});
        sum = (sum & {2{64'h0000_0000_ffff_ffff}}) + ((sum >> 32) & {2{64'h0000_0000_ffff_ffff}});
        sum = sum + (sum >> 64);
        return sum[7:0];
    endfunction

endpackage
