// Combinational part of the triplicated 4-bit counter, voted bit by bit, until sdffv_1 exists.

// One copy: its own voter on every bit and its own incrementer.
(* keep_hierarchy *)  // kept through mapping so that the three copies are never merged
module tmr_slice (
    input  wire       enable,
    input  wire [3:0] copy_a,   // register outputs of the three copies
    input  wire [3:0] copy_b,
    input  wire [3:0] copy_c,
    output wire [3:0] voted,
    output wire [3:0] next      // next state of this copy
);
    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin : vote
            maj3_1 voter (
                .A(copy_a[bit_index]),
                .B(copy_b[bit_index]),
                .C(copy_c[bit_index]),
                .Y(voted[bit_index])
            );
        end
    endgenerate

    assign next = voted + {3'b000, enable};
endmodule

module tmr_counter (
    input  wire       enable,
    input  wire [3:0] count_a,
    input  wire [3:0] count_b,
    input  wire [3:0] count_c,
    output wire [3:0] next_a,
    output wire [3:0] next_b,
    output wire [3:0] next_c,
    output wire [3:0] count
);
    wire [3:0] voted_b, voted_c;

    tmr_slice slice_a (.enable(enable), .copy_a(count_a), .copy_b(count_b), .copy_c(count_c), .voted(count),   .next(next_a));
    tmr_slice slice_b (.enable(enable), .copy_a(count_a), .copy_b(count_b), .copy_c(count_c), .voted(voted_b), .next(next_b));
    tmr_slice slice_c (.enable(enable), .copy_a(count_a), .copy_b(count_b), .copy_c(count_c), .voted(voted_c), .next(next_c));
endmodule

