// Control that does not compile: the module is never closed.
module varlin_logic (
    input  logic clk,
    output logic valid
);
    always_ff @(posedge clk) valid <= ~valid;
