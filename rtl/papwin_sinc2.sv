// ==============================================================================
// papwin_sinc2.sv  --  sinc2 decimator of the comparator bitstream
// ==============================================================================

module papwin_sinc2 #(
    parameter  int CONVERSION_PERIODS = 2500,                          // even, 5 ms at 500 kHz
    localparam int HALF               = CONVERSION_PERIODS / 2,
    localparam int WEIGHT_BITS        = $clog2(HALF + 1),
    localparam int WORD_BITS          = $clog2(HALF * (HALF + 1) + 1)   // all ones sum to HALF (HALF + 1)
) (
    input  logic                 clk,
    input  logic                 en,
    input  logic                 take_bit,
    input  logic                 bit_in,
    output logic [WORD_BITS-1:0] word,
    output logic                 valid
);

    // take_bit is the bit-select strobe of papwin_ctrl. Using it keeps one phase
    // counter and one enable sequence in the chip, so the decimator can never
    // take a bit on another edge than the demodulation does.

    if (CONVERSION_PERIODS < 2 || CONVERSION_PERIODS % 2 != 0)
        $error("papwin_sinc2: CONVERSION_PERIODS must be even and at least 2");

    // Triangular weight
    // Sample i of a conversion weighs min(i + 1, N - i). The weight climbs from
    // 1 to N/2, is used twice at the top, and falls back to 1 on the last bit.
    logic [WEIGHT_BITS-1:0] weight;
    logic                   falling;

    wire last = falling && weight == WEIGHT_BITS'(1);

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            weight  <= WEIGHT_BITS'(1);
            falling <= 1'b0;
        end else if (take_bit) begin
            if (!falling) begin
                if (weight == WEIGHT_BITS'(HALF)) falling <= 1'b1;
                else                              weight  <= weight + 1'b1;
            end else if (last) begin
                falling <= 1'b0;
            end else begin
                weight <= weight - 1'b1;
            end
        end
    end

    // Weighted sum
    logic [WORD_BITS-1:0] sum;

    wire [WORD_BITS-1:0] next_sum = sum + (bit_in ? WORD_BITS'(weight) : WORD_BITS'(0));

    always_ff @(posedge clk or negedge en) begin
        if (!en)           sum <= '0;
        else if (take_bit) sum <= last ? '0 : next_sum;
    end

    // Result register
    // The word of a finished conversion stands until the next one ends.
    logic [WORD_BITS-1:0] word_q;
    logic                 valid_q;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            word_q  <= '0;
            valid_q <= 1'b0;
        end else if (take_bit && last) begin
            word_q  <= next_sum;
            valid_q <= 1'b1;
        end
    end

    // Outputs gated by en
    // As in papwin_ctrl, the gates define both outputs from power-up, and en
    // low clears them at once, so the host must read word before it drops en.
    assign word  = en ? word_q : '0;
    assign valid = en && valid_q;

endmodule
