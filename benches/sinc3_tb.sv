// Sinc3 decimator testbench

`timescale 1ns / 1ps

module sinc3_tb;

    localparam real Period = 62.5;
    localparam int Ratio = 64;
    localparam int Taps = 3 * Ratio - 2;
    localparam int FullScale = Ratio * Ratio * Ratio;
    localparam int Flushed = 3;
    localparam int MinBits = 8 * Ratio;

    localparam int SourceFile = 0;
    localparam int SourceHigh = 1;
    localparam int SourceLow = 2;

    logic        clk = 1'b0;
    logic        pd = 1'b1;
    logic        bit_in = 1'b0;
    logic [18:0] word;
    logic        valid;
    logic        settling;

    sinc3_decimator dut (
        .clk(clk),
        .pd(pd),
        .bit_in(bit_in),
        .word(word),
        .valid(valid),
        .settling(settling)
    );

    always #(Period / 2) clk = ~clk;

    // Bench state
    int    failures = 0;
    int    weight[Taps];
    bit    stream[$];
    int    source = SourceFile;
    int    next_bit = 0;
    bit    taken[$];
    int    rises = 0;
    string case_name = "none";
    int    case_words = 0;
    int    case_wrong_words = 0;
    int    case_wrong_flags = 0;
    int    case_wrong_strobes = 0;
    int    case_rail_misses = 0;

    // Build the sinc3 weights as three boxcars in a row
    task automatic make_weights();
        int box[Ratio];
        int twice[2 * Ratio - 1];
        int total = 0;

        foreach (box[i]) box[i] = 1;
        foreach (twice[i]) twice[i] = 0;
        foreach (weight[i]) weight[i] = 0;
        for (int i = 0; i < Ratio; i++)
            for (int j = 0; j < Ratio; j++)
                twice[i + j] += box[i] * box[j];
        for (int i = 0; i < 2 * Ratio - 1; i++)
            for (int j = 0; j < Ratio; j++)
                weight[i + j] += twice[i] * box[j];

        // Check the reference against its known sums
        foreach (weight[i]) total += weight[i];
        if (total != FullScale || weight[0] != 1 || weight[Taps - 1] != 1
            || weight[Taps / 2 - 1] != weight[Taps / 2]) begin
            $display("reference: sinc3 weights sum to %0d, not %0d", total, FullScale);
            failures++;
        end
    endtask

    // Read the bit stream, one 0 or 1 a line, # for comments
    function automatic int read_bits(string path);
        int    handle;
        string line;
        int    line_number = 0;
        int    bad = 0;
        int    last;

        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("bits: cannot open '%s'", path);
            return 1;
        end

        while ($fgets(line, handle) > 0) begin
            line_number++;
            last = line.len() - 1;
            while (last >= 0 && (line[last] == "\n" || line[last] == "\r"
                                 || line[last] == " " || line[last] == "\t"))
                last--;
            line = (last >= 0) ? line.substr(0, last) : "";
            if (line.len() > 0 && line[0] == "#") continue;
            if (line == "0") stream.push_back(1'b0);
            else if (line == "1") stream.push_back(1'b1);
            else begin
                if (bad < 5) $display("bits: line %0d of '%s' is '%s', not 0 or 1",
                                      line_number, path, line);
                bad++;
            end
        end
        $fclose(handle);

        if (bad > 0) begin
            $display("bits: %0d garbled lines", bad);
            return bad;
        end
        if (stream.size() < MinBits) begin
            $display("bits: '%s' holds %0d bits, fewer than %0d", path, stream.size(), MinBits);
            return 1;
        end
        $display("bits: %0d bits from '%s'", stream.size(), path);
        return 0;
    endfunction

    // Sinc3 of the taken bits, window ending at bit last
    function automatic int reference(int last);
        int sum = 0;
        for (int j = 0; j < Taps && last - j >= 0; j++)
            sum += weight[j] * int'(taken[last - j]);
        return sum;
    endfunction

    // Clear the reference with PD
    always @(posedge pd) begin
        taken.delete();
        rises = 0;
    end

    // Take each bit from the third CLK rise after PD falls
    always @(posedge clk) begin
        if (!pd) begin
            rises++;
            if (rises >= 3) taken.push_back(bit_in);
        end
    end

    // Drive BIT after CLK falls, as the latch does
    always @(negedge clk) begin
        #3;
        case (source)
            SourceHigh: bit_in <= 1'b1;
            SourceLow:  bit_in <= 1'b0;
            default: begin
                bit_in <= stream[next_bit];
                next_bit = (next_bit + 1) % stream.size();
            end
        endcase
    end

    // Check every output at CLK fall
    always @(negedge clk) begin
        int count;
        int index;
        int expected;
        bit strobe;

        count = taken.size();
        strobe = !pd && count > Ratio && (count - 1) % Ratio == 0;

        if (valid !== strobe) begin
            if (case_wrong_strobes < 3)
                $display("%s: valid is %b after bit %0d, expected %b", case_name, valid, count, strobe);
            case_wrong_strobes++;
            failures++;
        end

        if (strobe && valid) begin
            index = (count - 1) / Ratio - 1;
            expected = reference(count - 2);
            case_words++;
            if (int'(word) != expected) begin
                if (case_wrong_words < 3)
                    $display("%s: word %0d is %0d, expected %0d", case_name, index, word, expected);
                case_wrong_words++;
                failures++;
            end
            if (settling !== (index < Flushed)) begin
                if (case_wrong_flags < 3)
                    $display("%s: settling flag of word %0d is %b", case_name, index, settling);
                case_wrong_flags++;
                failures++;
            end

            // Flushed words of a stuck bit sit exactly on the rails
            if (index >= Flushed && source != SourceFile) begin
                if (int'(word) != (source == SourceHigh ? FullScale : 0)) begin
                    if (case_rail_misses < 3)
                        $display("%s: word %0d is %0d, off the rail", case_name, index, word);
                    case_rail_misses++;
                    failures++;
                end
            end
        end
    end

    // Report one case and start the next
    task automatic begin_case(string name);
        if (case_name != "none") end_case();
        case_name = name;
        case_words = 0;
        case_wrong_words = 0;
        case_wrong_flags = 0;
        case_wrong_strobes = 0;
        case_rail_misses = 0;
    endtask

    task automatic end_case();
        $display("%s: %0d words, %0d wrong, %0d wrong flags, %0d wrong strobes, %0d off the rail",
                 case_name, case_words, case_wrong_words, case_wrong_flags, case_wrong_strobes,
                 case_rail_misses);
        if (case_words <= Flushed) begin
            $display("%s: too few words checked", case_name);
            failures++;
        end
    endtask

    // Wait for a phase of the decimation count, then a delay after CLK rises
    task automatic wait_phase(int phase, real delay);
        do @(negedge clk); while (taken.size() % Ratio != phase);
        @(posedge clk);
        #(delay);
    endtask

    // Hold PD for some cycles and release it a delay after CLK rises
    task automatic power_down(int cycles, real delay);
        pd = 1'b1;
        repeat (cycles) @(posedge clk);
        #(delay);
        pd = 1'b0;
    endtask

    initial begin
        string path;
        int    bad;

        make_weights();

        // Load the bit stream
        if (!$value$plusargs("bits=%s", path)) begin
            $display("bits: no +bits=FILE given");
            bad = 1;
        end else begin
            bad = read_bits(path);
        end
        if (bad > 0) begin
            failures += bad;
            $display("failures = %0d", failures);
            $fatal(1, "the bit stream cannot be used");
        end

        // Bit stream of the model from a release 20 ns after CLK rises
        begin_case("model bits");
        source = SourceFile;
        power_down(8, 20.0);
        repeat (stream.size()) @(posedge clk);

        // PD at several phases of the decimation count
        begin_case("PD at phase 17");
        wait_phase(17, 10.0);
        power_down(5, 45.0);
        repeat (12 * Ratio + 5) @(posedge clk);

        begin_case("PD at phase 63");
        wait_phase(63, 40.0);
        power_down(2, 5.0);
        repeat (12 * Ratio + 40) @(posedge clk);

        begin_case("PD with the strobe");
        wait_phase(1, 8.0);
        power_down(30, 58.0);
        repeat (12 * Ratio + 17) @(posedge clk);

        begin_case("PD pulse between two rises");
        wait_phase(40, 15.0);
        pd = 1'b1;
        #(20.0);
        pd = 1'b0;
        repeat (12 * Ratio + 51) @(posedge clk);

        // Stuck bits
        begin_case("stuck high");
        wait_phase(9, 30.0);
        source = SourceHigh;
        power_down(4, 12.0);
        repeat (10 * Ratio) @(posedge clk);

        begin_case("stuck low");
        wait_phase(33, 50.0);
        source = SourceLow;
        power_down(4, 33.0);
        repeat (10 * Ratio) @(posedge clk);

        // Model bits after stuck high without a release
        begin_case("stuck high, then model bits");
        wait_phase(5, 2.0);
        source = SourceHigh;
        power_down(3, 25.0);
        repeat (6 * Ratio + 20) @(posedge clk);
        source = SourceFile;
        repeat (8 * Ratio) @(posedge clk);

        end_case();
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
