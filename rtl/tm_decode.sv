module tm_decode (
    input  logic [1:0] tm,
    output logic       sel_det,
    output logic       sel_tail
);

    // 11 is reserved and selects nothing, like 00
    assign sel_det  = tm == 2'b01;
    assign sel_tail = tm == 2'b10;

endmodule
