// ==============================================================================
// papwin_sinc2.sv  --  sinc2 decimator of the comparator bitstream
// ==============================================================================

module papwin_sinc2 #(
    localparam int WEIGHT_BITS = 12,                  // peak weight 2500
    localparam int WORD_BITS   = 23                   // 2500 x 2501 for 5000 periods
) (
    input  logic                 bit_clk,
    input  logic                 en,
    input  logic [1:0]           length,
    input  logic                 bit_in,
    output logic [WORD_BITS-1:0] word,
    output logic                 valid
);

    // Conversion length
    // Code k selects 625 x 2^k periods. The length is taken on the first edge
    // of bit_clk after the release and holds until en falls. That edge already
    // weighs its bit with the reset code, which is exact because every length
    // starts at weight 1 and none turns before weight 313.
    logic [1:0] size;
    logic       sized;

    always_ff @(posedge bit_clk or negedge en) begin
        if (!en) begin
            size  <= 2'd0;
            sized <= 1'b0;
        end else if (!sized) begin
            size  <= length;
            sized <= 1'b1;
        end
    end

    // Peak weight
    // 625 periods are two boxcars of 313, so the peak is used once. Every
    // even length uses its peak N/2 twice.
    logic [WEIGHT_BITS-1:0] peak;

    always_comb begin
        case (size)
            2'd0:    peak = WEIGHT_BITS'(313);
            2'd1:    peak = WEIGHT_BITS'(625);
            2'd2:    peak = WEIGHT_BITS'(1250);
            default: peak = WEIGHT_BITS'(2500);
        endcase
    end

    wire odd = size == 2'd0;

    // Triangular weight
    logic [WEIGHT_BITS-1:0] weight;
    logic                   falling;

    wire last = falling && weight == WEIGHT_BITS'(1);

    always_ff @(posedge bit_clk or negedge en) begin
        if (!en) begin
            weight  <= WEIGHT_BITS'(1);
            falling <= 1'b0;
        end else if (!falling) begin
            if (weight == peak) begin
                falling <= 1'b1;
                if (odd) weight <= weight - 1'b1;
            end else begin
                weight <= weight + 1'b1;
            end
        end else if (last) begin
            falling <= 1'b0;
        end else begin
            weight <= weight - 1'b1;
        end
    end

    // Weighted sum
    logic [WORD_BITS-1:0] sum;

    wire [WORD_BITS-1:0] next_sum = sum + (bit_in ? WORD_BITS'(weight) : WORD_BITS'(0));

    always_ff @(posedge bit_clk or negedge en) begin
        if (!en) sum <= '0;
        else     sum <= last ? '0 : next_sum;
    end

    // Result register
    // The word of a finished conversion stands until the next one ends.
    logic [WORD_BITS-1:0] word_q;
    logic                 valid_q;

    always_ff @(posedge bit_clk or negedge en) begin
        if (!en) begin
            word_q  <= '0;
            valid_q <= 1'b0;
        end else if (last) begin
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
