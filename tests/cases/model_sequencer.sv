module wake_seq #(
    parameter int DLY_BIAS = 2,
    parameter int DLY_DRV = 5
) (
    input logic CLK
);
endmodule
