`timescale 1ns / 1ps

module tm_decode_tb;

    logic [1:0] tm;
    logic       sel_det;
    logic       sel_tail;
    integer     failures = 0;
    integer     unknown_outputs = 0;

    tm_decode dut (.tm(tm), .sel_det(sel_det), .sel_tail(sel_tail));

    task automatic check(input logic [1:0] code, input logic want_det, input logic want_tail);
        if ((^{sel_det, sel_tail}) === 1'bx) begin
            unknown_outputs++;
            $display("unknown output for tm %b: sel_det %b sel_tail %b", code, sel_det, sel_tail);
        end else if (sel_det !== want_det || sel_tail !== want_tail) begin
            failures++;
            $display("tm %b gives sel_det %b sel_tail %b, expected %b %b", code, sel_det, sel_tail, want_det, want_tail);
        end
    endtask

    initial begin
        // power-up: the pins float until the tester drives them
        tm = 2'bxx;
        #1;
        if ((sel_det | sel_tail) === 1'b1)
            $display("note: an output asserted with tm unknown");

        // reset state is normal mode
        tm = 2'b00;
        #1 check(2'b00, 1'b0, 1'b0);

        for (int code = 0; code < 4; code++) begin
            tm = code[1:0];
            #1 check(code[1:0], code == 1, code == 2);
        end

        // back to normal from each test mode
        for (int code = 3; code >= 0; code--) begin
            tm = code[1:0];
            #1 check(code[1:0], code == 1, code == 2);
            tm = 2'b00;
            #1 check(2'b00, 1'b0, 1'b0);
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
