// ==============================================================================
// papwin_ctrl.sv  --  drive, demodulation, trigger phases and enable sequence
// ==============================================================================

module papwin_ctrl #(
    parameter int RELEASE_PERIODS = 6         // 96 clocks of 8 MHz, 12 us
) (
    input  logic clk,
    input  logic en,
    input  logic bit_in,
    output logic drvp,
    output logic drvn,
    output logic dem,
    output logic trig,
    output logic rst,
    output logic bias_en,
    output logic bit_clk                      // decimator clock, rises where bit_in is taken
);

    // Enable synchroniser
    // en comes from the host's clock domain and clears everything at once, so
    // only its rising edge is synchronised.
    logic [1:0] en_sync;

    always_ff @(posedge clk or negedge en) begin
        if (!en) en_sync <= 2'b00;
        else     en_sync <= {en_sync[0], 1'b1};
    end

    wire running = en_sync[1];

    // Phase counter, 22.5 degrees a step
    // The counter waits at 15, so the first running edge starts a period at 0.
    logic [3:0] phase;
    logic [2:0] starts;
    logic       released;

    wire wrap          = running && phase == 4'd15;
    wire release_edge  = wrap && starts == 3'(RELEASE_PERIODS);

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            phase    <= 4'd15;
            starts   <= 3'd0;
            released <= 1'b0;
        end else if (running) begin
            phase <= phase + 4'd1;
            if (wrap && !released) starts <= starts + 3'd1;
            if (release_edge)      released <= 1'b1;
        end
    end

    // Bit select
    // The comparator fires at 135 degrees and its result is taken at the
    // 180-degree edge, where both references are high, so dem cannot glitch.
    logic select;

    wire take_bit = running && released && phase == 4'd7;

    always_ff @(posedge clk or negedge en) begin
        if (!en)           select <= 1'b0;
        else if (take_bit) select <= bit_in;
    end

    // Phases of the next step
    wire [3:0] next          = phase + 4'd1;
    wire       next_select   = take_bit ? bit_in : select;
    wire       next_released = released || release_edge;
    wire       drive_high    = next < 4'd8;                       // 0 to 180
    wire       lag_high      = next >= 4'd5 && next < 4'd13;      // 112.5 to 292.5
    wire       lead_high     = next >= 4'd3 && next < 4'd11;      // 67.5 to 247.5
    wire       trig_high     = next >= 4'd6 && next < 4'd14;      // 135 to 315

    // Registered outputs
    // drvp is the inverted top bit of the phase and rst the inverted release
    // flag, so neither takes a flop of its own at 8 MHz. Both still come
    // straight from a flop and cannot glitch.
    logic drvn_q, dem_q, trig_q;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            drvn_q <= 1'b0;
            dem_q  <= 1'b0;
            trig_q <= 1'b0;
        end else begin
            drvn_q <= running && !drive_high;
            dem_q  <= running && (next_select ? lag_high : lead_high);
            trig_q <= running && next_released && trig_high;
        end
    end

    // Decimator clock, 500 kHz
    // The top bit of the next phase rises on the 180-degree edge, where
    // take_bit ends. It is held low until the release, so the first rising edge
    // takes the first bit and no bit of the reset periods reaches the
    // decimator. The flop output is the clock itself, with no gate after it,
    // because the constraints define the generated clock on this pin.
    logic bit_clk_q;

    always_ff @(posedge clk or negedge en) begin
        if (!en) bit_clk_q <= 1'b0;
        else     bit_clk_q <= running && next_released && next[3];
    end

    assign bit_clk = bit_clk_q;

    // Outputs gated by en
    // en is static while running, so the gates cannot glitch. They define every
    // output from power-up, before any clock edge has cleared the registers.
    assign drvp    = en && !phase[3];
    assign drvn    = en && drvn_q;
    assign dem     = en && dem_q;
    assign trig    = en && trig_q;
    assign rst     = !en || !released;
    assign bias_en = en;

endmodule
