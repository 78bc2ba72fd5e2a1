// ==============================================================================
// papwin_sinc2_tb.sv  --  self-checking bench of the sinc2 decimator
// ==============================================================================
`timescale 1ns/1ps

module papwin_sinc2_tb;

    localparam real PERIOD_NS       = 125.0;
    localparam int  RELEASE_PERIODS = 6;
    localparam int  TOPS            = 5;                 // lengths 0 to 3, then one that moves
    localparam int  WORD_BITS       = 23;
    localparam int  LONGEST         = 5000;
    localparam int  RANDOM_SEED     = 20260;

    logic clk = 1'b0;
    logic en;
    logic bit_in;
    logic [1:0] moving_length;

    int failures = 0;
    int unknown_outputs = 0;

    always #(PERIOD_NS / 2) clk = ~clk;

    // ------------------------------------------------------------------------------
    // Five tops on one bitstream
    // ------------------------------------------------------------------------------
    // Tops 0 to 3 hold their length code. The length of top 4 changes before
    // and after the release of each session.
    logic [1:0]           lengths [TOPS];
    logic [5:0]           control [TOPS];                // drvp, drvn, dem, trig, rst, bias_en
    logic [WORD_BITS-1:0] words   [TOPS];
    logic                 valids  [TOPS];

    assign lengths[0] = 2'd0;
    assign lengths[1] = 2'd1;
    assign lengths[2] = 2'd2;
    assign lengths[3] = 2'd3;
    assign lengths[4] = moving_length;

    for (genvar index = 0; index < TOPS; index++) begin : tops
        papwin_logic top (
            .clk (clk), .en (en), .bit_in (bit_in), .length (lengths[index]),
            .drvp (control[index][5]), .drvn (control[index][4]), .dem (control[index][3]),
            .trig (control[index][2]), .rst (control[index][1]), .bias_en (control[index][0]),
            .word (words[index]), .valid (valids[index])
        );
    end

    // ------------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------------
    int     sizes [TOPS];          // periods of a conversion, taken at the first bit
    longint expected_word [TOPS];
    bit     expected_valid [TOPS];

    bit     stream [$];            // bits taken since enable
    typedef enum {POWER_UP, ZEROS, ONES, ALTERNATING, SPARSE, RANDOM} kind_t;
    kind_t  kind;
    int     seed;
    int     step;
    bit     offered;               // a bit waits for its taking edge

    function automatic int periods_of(logic [1:0] code);
        case (code)
            2'd0:    return 625;
            2'd1:    return 1250;
            2'd2:    return 2500;
            2'd3:    return 5000;
            default: return -1;
        endcase
    endfunction

    // Two boxcars of n/2, or of (n + 1)/2 for odd n
    function automatic int weight(int n, int i);
        return (i + 1 < n - i) ? i + 1 : n - i;
    endfunction

    function automatic longint reference(int n, int first);
        longint total;
        total = 0;
        for (int i = 0; i < n; i++)
            if (stream[first + i]) total += weight(n, i);
        return total;
    endfunction

    // Answer of a whole conversion known without the stream, or -1
    function automatic longint closed_form(int n, int conversion);
        longint half, all_ones;
        half = (n + 1) / 2;
        all_ones = (n % 2 == 0) ? half * (half + 1) : half * half;
        case (kind)
            ZEROS:       return 0;
            ONES:        return all_ones;
            ALTERNATING: begin
                // An odd length holds one more even place than odd places.
                if (n % 2 == 0)                 return all_ones / 2;
                else if ((conversion * n) % 2 == 0) return (all_ones + 1) / 2;
                else                            return (all_ones - 1) / 2;
            end
            default:     return -1;
        endcase
    endfunction

    // Bit number index of the session's stream
    function automatic bit next_bit(int index);
        case (kind)
            ZEROS:       return 1'b0;
            ONES:        return 1'b1;
            ALTERNATING: return index % 2 == 0;
            SPARSE:      return index % 97 == 5;
            default:     return ($random(seed) & 1023) < 307;     // mean near 0.3
        endcase
    endfunction

    // ------------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------------
    task automatic fail(string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0t ns, %s step %0d: %s", $time, kind.name(), step, what);
    endtask

    task automatic check_known(string when);
        for (int index = 0; index < TOPS; index++)
            if ((^{control[index], words[index], valids[index]}) === 1'bx) begin
                unknown_outputs++;
                if (unknown_outputs <= 5)
                    $display("UNKNOWN at %0t ns (%s): top %0d, length %b, %b %b %b", $time, when, index,
                             lengths[index], control[index], words[index], valids[index]);
            end
    endtask

    task automatic check_running(string when);
        check_known(when);
        for (int index = 0; index < TOPS; index++) begin
            if (valids[index] !== expected_valid[index])
                fail($sformatf("top %0d valid %b, expected %b after %0d bits", index, valids[index],
                               expected_valid[index], stream.size()));
            if (words[index] !== WORD_BITS'(expected_word[index]))
                fail($sformatf("top %0d word %0d, expected %0d after %0d bits", index, words[index],
                               expected_word[index], stream.size()));
        end
    endtask

    task automatic check_off(string when);
        check_known(when);
        for (int index = 0; index < TOPS; index++) begin
            if (control[index] !== 6'b000010)
                fail($sformatf("%s: top %0d control %b, expected all low and rst high", when, index, control[index]));
            if (words[index] !== '0 || valids[index] !== 1'b0)
                fail($sformatf("%s: top %0d word and valid not cleared", when, index));
        end
    endtask

    // A finished conversion updates the expected word and raises valid
    task automatic conversion_done(int index);
        int     n, conversion;
        longint answer, known;
        n = sizes[index];
        conversion = stream.size() / n - 1;
        answer = reference(n, conversion * n);
        known = closed_form(n, conversion);
        if (known >= 0 && known != answer)
            fail($sformatf("top %0d reference %0d against closed form %0d", index, answer, known));
        expected_word[index]  = answer;
        expected_valid[index] = 1'b1;
    endtask

    // ------------------------------------------------------------------------------
    // One enable session
    // ------------------------------------------------------------------------------
    // Each bit is on bit_in only for the clock that ends on its taking edge, and
    // its complement is there the rest of the period, so a clock edge on any
    // other phase takes a wrong bit. The moving length changes once during the
    // reset periods, which counts, and once after the first bit, which must not.
    // en drops mid-conversion at the end, so the next session also shows that
    // the partial sum was cleared.
    task automatic run_session(kind_t session, int bits, logic [1:0] first_length,
                               logic [1:0] taken_length, logic [1:0] late_length);
        kind = session;
        seed = RANDOM_SEED;
        stream.delete();
        step = 0;
        foreach (expected_word[index]) begin
            expected_word[index]  = 0;
            expected_valid[index] = 1'b0;
        end
        moving_length = first_length;

        @(negedge clk);
        en = 1'b1;
        check_running("enable edge");
        repeat (2) @(negedge clk) check_running("synchroniser");
        @(posedge clk);

        while (stream.size() < bits || step % 16 != 12) begin
            @(negedge clk);
            if (step == 3 * 16) moving_length = taken_length;
            if (step / 16 >= RELEASE_PERIODS && step % 16 == 7 && stream.size() < bits) begin
                bit_in = next_bit(stream.size());
                stream.push_back(bit_in);
                offered = 1'b1;
            end
            if (step % 16 == 8 && offered) begin
                bit_in = !stream[$];
                offered = 1'b0;
                if (stream.size() == 1)
                    foreach (sizes[index]) sizes[index] = periods_of(lengths[index]);
                if (stream.size() == 2) moving_length = late_length;
                foreach (sizes[index])
                    if (stream.size() % sizes[index] == 0) conversion_done(index);
            end
            check_running("running");
            step++;
        end

        #20;
        en = 1'b0;
        bit_in = 1'b1;
        #1;
        check_off("enable dropped");
        repeat (3) @(negedge clk) check_off("enable low");
    endtask

    // ------------------------------------------------------------------------------
    // Sessions
    // ------------------------------------------------------------------------------
    initial begin
        en = 1'b0;
        bit_in = 1'b1;
        moving_length = 2'd3;
        kind = POWER_UP;

        // Reset test: defined from power-up, before any clock edge, at every length
        #1;
        check_off("power-up");
        repeat (3) @(negedge clk) check_off("enable low");

        // Ones before release must never be taken, so the stream of zeros shows it
        run_session(ZEROS,       LONGEST / 2 + 5,      2'd3, 2'd0, 2'd2);
        run_session(ONES,        LONGEST + 5,          2'd0, 2'd1, 2'd3);
        run_session(ALTERNATING, LONGEST + 5,          2'd1, 2'd2, 2'd0);
        run_session(SPARSE,      LONGEST + 5,          2'd2, 2'd3, 2'd1);
        run_session(RANDOM,      2 * LONGEST + 700,    2'd1, 2'd0, 2'd3);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
