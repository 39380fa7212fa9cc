`timescale 1ns/1ps

module pima_ctrl_cosim (
    input  logic [4:0]  in,
    output logic [17:0] out
);

    pima_ctrl controller (
        .clk     (in[4]),
        .en      (in[3]),
        .vm      (in[2]),
        .cm      (in[1]),
        .cmp     (in[0]),
        .bias_on (out[17]),
        .strobe  (out[16]),
        .done    (out[15]),
        .trim    (out[14:9]),
        .cmp_en  (out[8]),
        .half_en (out[7]),
        .sw_y_in (out[6]),
        .sw_y_cm (out[5]),
        .sw_rx   (out[4]),
        .sw_x_in (out[3]),
        .sw_out  (out[2]),
        .sw_load (out[1]),
        .sw_clamp(out[0])
    );

endmodule
