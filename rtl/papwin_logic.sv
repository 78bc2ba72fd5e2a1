// ==============================================================================
// papwin_logic.sv  --  control logic and sinc2 decimator, the routed top
// ==============================================================================

module papwin_logic #(
    parameter  int CONVERSION_PERIODS = 2500,
    localparam int HALF               = CONVERSION_PERIODS / 2,
    localparam int WORD_BITS          = $clog2(HALF * (HALF + 1) + 1)
) (
    input  logic                 clk,
    input  logic                 en,
    input  logic                 bit_in,
    output logic                 drvp,
    output logic                 drvn,
    output logic                 dem,
    output logic                 trig,
    output logic                 rst,
    output logic                 bias_en,
    output logic [WORD_BITS-1:0] word,
    output logic                 valid
);

    logic take_bit;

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
        .take_bit (take_bit)
    );

    papwin_sinc2 #(
        .CONVERSION_PERIODS (CONVERSION_PERIODS)
    ) decimator (
        .clk      (clk),
        .en       (en),
        .take_bit (take_bit),
        .bit_in   (bit_in),
        .word     (word),
        .valid    (valid)
    );

endmodule
