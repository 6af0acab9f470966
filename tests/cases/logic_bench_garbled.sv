// Stand-in bench whose summary line has no number.
module varlin_logic_bench;
    initial begin
        $display("failures = many");
        $finish;
    end
endmodule
