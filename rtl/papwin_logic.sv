// ==============================================================================
// papwin_logic.sv  --  control logic and sinc2 decimator, the routed top
// ==============================================================================

module papwin_logic (
    input  logic        clk,
    input  logic        en,
    input  logic        bit_in,
    input  logic [1:0]  length,
    output logic        drvp,
    output logic        drvn,
    output logic        dem,
    output logic        trig,
    output logic        rst,
    output logic        bias_en,
    output logic [22:0] word,
    output logic        valid
);

    logic bit_clk;

    papwin_ctrl control (
        .clk      (clk),
        .en       (en),
        .bit_in   (bit_in),
        .drvp     (drvp),
        .drvn     (drvn),
        .dem      (dem),
        .trig     (trig),
        .rst      (rst),
        .bias_en  (bias_en),
        .bit_clk  (bit_clk)
    );

    papwin_sinc2 decimator (
        .bit_clk  (bit_clk),
        .en       (en),
        .length   (length),
        .bit_in   (bit_in),
        .word     (word),
        .valid    (valid)
    );

endmodule
