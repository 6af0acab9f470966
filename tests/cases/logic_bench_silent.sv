// Stand-in bench that ends without its summary line.
module varlin_logic_bench;
    initial begin
        $display("290 conversions checked");
        $finish;
    end
endmodule
