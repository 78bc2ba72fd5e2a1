// ==============================================================================
// papwin_ctrl_cosim.sv  --  vector wrapper of papwin_ctrl for ngspice d_cosim
// ==============================================================================

// The d_cosim shim of ngspice reorders scalar ports, so the co-simulated top
// carries one input vector and one output vector.
module papwin_ctrl_cosim (
    input  logic [2:0] inputs,                // bit_in, en, clk
    output logic [5:0] outputs                // bias_en, rst, trig, dem, drvn, drvp
);

    papwin_ctrl control (
        .clk      (inputs[0]),
        .en       (inputs[1]),
        .bit_in   (inputs[2]),
        .drvp     (outputs[0]),
        .drvn     (outputs[1]),
        .dem      (outputs[2]),
        .trig     (outputs[3]),
        .rst      (outputs[4]),
        .bias_en  (outputs[5]),
        .bit_clk  ()                       // decimator clock, not co-simulated
    );

endmodule
