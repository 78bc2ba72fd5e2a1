// ==============================================================================
// papwin_sinc2_tb.sv  --  self-checking bench of the sinc2 decimator
// ==============================================================================
`timescale 1ns/1ps

module papwin_sinc2_tb;

    localparam real PERIOD_NS       = 125.0;
    localparam int  RELEASE_PERIODS = 6;
    localparam int  SHORT           = 16;
    localparam int  LONG            = 2500;
    localparam int  SHORT_BITS      = $clog2(SHORT / 2 * (SHORT / 2 + 1) + 1);
    localparam int  LONG_BITS       = $clog2(LONG / 2 * (LONG / 2 + 1) + 1);
    localparam int  RANDOM_SEED     = 20260;

    logic clk = 1'b0;
    logic en;
    logic bit_in;

    int failures = 0;
    int unknown_outputs = 0;

    always #(PERIOD_NS / 2) clk = ~clk;

    // ------------------------------------------------------------------------------
    // Two tops on one bitstream
    // ------------------------------------------------------------------------------
    // The short conversion runs many times inside one long conversion.
    logic [5:0]            short_control, long_control;       // drvp, drvn, dem, trig, rst, bias_en
    logic [SHORT_BITS-1:0] short_word;
    logic [LONG_BITS-1:0]  long_word;
    logic                  short_valid, long_valid;

    papwin_logic #(.CONVERSION_PERIODS(SHORT)) short_top (
        .clk (clk), .en (en), .bit_in (bit_in),
        .drvp (short_control[5]), .drvn (short_control[4]), .dem (short_control[3]),
        .trig (short_control[2]), .rst (short_control[1]), .bias_en (short_control[0]),
        .word (short_word), .valid (short_valid)
    );

    papwin_logic #(.CONVERSION_PERIODS(LONG)) long_top (
        .clk (clk), .en (en), .bit_in (bit_in),
        .drvp (long_control[5]), .drvn (long_control[4]), .dem (long_control[3]),
        .trig (long_control[2]), .rst (long_control[1]), .bias_en (long_control[0]),
        .word (long_word), .valid (long_valid)
    );

    // ------------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------------
    int     sizes [2] = '{SHORT, LONG};
    string  names [2] = '{"short", "long"};
    longint expected_word [2];
    bit     expected_valid [2];

    bit     stream [$];            // bits taken since enable
    typedef enum {POWER_UP, ZEROS, ALTERNATING, IMPULSES, ONES, RANDOM} kind_t;
    kind_t  kind;
    int     seed;
    int     step;
    bit     offered;               // a bit waits for its taking edge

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
        longint half;
        half = n / 2;
        case (kind)
            ZEROS:       return 0;
            ONES:        return half * (half + 1);
            ALTERNATING: return half * (half + 1) / 2;
            IMPULSES:    return conversion < SHORT ? weight(n, conversion % n) : -1;
            default:     return -1;
        endcase
    endfunction

    // Bit number index of the session's stream
    function automatic bit next_bit(int index);
        case (kind)
            ZEROS:       return 1'b0;
            ONES:        return 1'b1;
            ALTERNATING: return index % 2 == 0;
            IMPULSES:    return index % SHORT == (index / SHORT) % SHORT;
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
        if ((^{short_control, short_word, short_valid, long_control, long_word, long_valid}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 5)
                $display("UNKNOWN at %0t ns (%s): short %b %b %b, long %b %b %b", $time, when,
                         short_control, short_word, short_valid, long_control, long_word, long_valid);
        end
    endtask

    task automatic check_decimator(int index, logic [31:0] word, logic valid);
        if (valid !== expected_valid[index])
            fail($sformatf("%s valid %b, expected %b after %0d bits", names[index], valid,
                           expected_valid[index], stream.size()));
        if (word !== 32'(expected_word[index]))
            fail($sformatf("%s word %0d, expected %0d after %0d bits", names[index], word,
                           expected_word[index], stream.size()));
    endtask

    task automatic check_running(string when);
        check_known(when);
        check_decimator(0, 32'(short_word), short_valid);
        check_decimator(1, 32'(long_word), long_valid);
    endtask

    task automatic check_off(string when);
        check_known(when);
        if ({short_control, long_control} !== 12'b000010_000010)
            fail($sformatf("%s: control %b %b, expected all low and rst high", when, short_control, long_control));
        if (short_word !== '0 || short_valid !== 1'b0 || long_word !== '0 || long_valid !== 1'b0)
            fail($sformatf("%s: word and valid not cleared", when));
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
            fail($sformatf("%s reference %0d against closed form %0d", names[index], answer, known));
        expected_word[index]  = answer;
        expected_valid[index] = 1'b1;
    endtask

    // ------------------------------------------------------------------------------
    // One enable session
    // ------------------------------------------------------------------------------
    // Each bit is on bit_in only for the clock that ends on its taking edge, and
    // its complement is there the rest of the period, so a strobe on any other
    // phase takes a wrong bit. en drops mid-conversion at the end, so the next
    // session also shows that the partial sum was cleared.
    task automatic run_session(kind_t session, int bits);
        kind = session;
        seed = RANDOM_SEED;
        stream.delete();
        step = 0;
        foreach (expected_word[index]) begin
            expected_word[index]  = 0;
            expected_valid[index] = 1'b0;
        end

        @(negedge clk);
        en = 1'b1;
        check_running("enable edge");
        repeat (2) @(negedge clk) check_running("synchroniser");
        @(posedge clk);

        while (stream.size() < bits || step % 16 != 12) begin
            @(negedge clk);
            if (step / 16 >= RELEASE_PERIODS && step % 16 == 7 && stream.size() < bits) begin
                bit_in = next_bit(stream.size());
                stream.push_back(bit_in);
                offered = 1'b1;
            end
            if (step % 16 == 8 && offered) begin
                bit_in = !stream[$];
                offered = 1'b0;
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
        kind = POWER_UP;

        // Reset test: defined from power-up, before any clock edge
        #1;
        check_off("power-up");
        repeat (3) @(negedge clk) check_off("enable low");

        // Ones before release must never be taken, so the streams of zeros show it
        run_session(ZEROS,       3 * SHORT + 5);
        run_session(ALTERNATING, 3 * SHORT + 5);
        run_session(IMPULSES,    SHORT * SHORT + 3);
        run_session(ONES,        LONG + 5);
        run_session(RANDOM,      LONG + 2 * SHORT + 5);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
