// Each lane of the routed block's netlist must give X = A & !ISO through its shifter
`timescale 1ns / 1ps

module polsh_block_testbench;
    reg [15:0] a;
    reg iso;
    wire [15:0] x;
    integer pattern;
    integer errors = 0;

    polsh_block block (.isolo_x1_a(a), .isolo_x1_iso(iso), .lsup_x1_x(x));

    initial begin
        // One lane high at a time finds lanes swapped, and all high with ISO asserted finds
        // a lane that skips its isolation cell
        for (pattern = 0; pattern < 19; pattern = pattern + 1) begin
            a = pattern < 16 ? 16'h0001 << pattern : (pattern == 16 ? 16'h0000 : 16'hffff);
            iso = pattern == 18;
            #5;
            if (x !== (iso ? 16'h0000 : a)) begin
                $display("pattern %0d: a %h iso %b gives x %h", pattern, a, iso, x);
                errors = errors + 1;
            end
        end
        if (errors == 0)
            $display("PASS");
        $finish;
    end
endmodule
