// Sinc3 decimator by 64

module sinc3_decimator (
    input  logic        clk,
    input  logic        pd,
    input  logic        bit_in,
    output logic [18:0] word,
    output logic        valid,
    output logic        settling
);

    localparam int Width = 19;

    // Synchronise the release of PD
    // PD clears the filter at once and is released on the second CLK rise
    // after it falls, so the first bit taken is the one at the third rise.
    logic [1:0] release_sync;
    logic       reset;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) release_sync <= 2'b00;
        else    release_sync <= {release_sync[0], 1'b1};
    end

    assign reset = ~release_sync[1];

    // Integrators at fs
    // They wrap modulo 2^19, which the combs undo, because every word lies
    // between 0 and 2^18.
    logic [Width-1:0] integrator1, integrator2, integrator3;
    logic [Width-1:0] integrator1_next, integrator2_next, integrator3_next;

    assign integrator1_next = integrator1 + Width'(bit_in);
    assign integrator2_next = integrator2 + integrator1_next;
    assign integrator3_next = integrator3 + integrator2_next;

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= integrator1_next;
            integrator2 <= integrator2_next;
            integrator3 <= integrator3_next;
        end
    end

    // Count the decimation phase
    logic [5:0] phase;
    logic       dump;

    always_ff @(posedge clk or posedge reset) begin
        if (reset) phase <= '0;
        else       phase <= phase + 6'd1;
    end

    // Take the last integrator once every 64 bits
    logic [Width-1:0] sampled;

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            sampled <= '0;
            dump    <= 1'b0;
        end else begin
            dump <= (phase == 6'd63);
            if (phase == 6'd63) sampled <= integrator3_next;
        end
    end

    // Combs at fs/64
    logic [Width-1:0] delay1, delay2, delay3;
    logic [Width-1:0] comb1, comb2, comb3;

    assign comb1 = sampled - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            word   <= '0;
        end else if (dump) begin
            delay1 <= sampled;
            delay2 <= comb1;
            delay3 <= comb2;
            word   <= comb3;
        end
    end

    // Strobe each word for one cycle
    always_ff @(posedge clk or posedge reset) begin
        if (reset) valid <= 1'b0;
        else       valid <= dump;
    end

    // Flag the first three words after release
    logic [1:0] words_out;

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            words_out <= '0;
            settling  <= 1'b1;
        end else if (dump) begin
            settling <= (words_out != 2'd3);
            if (words_out != 2'd3) words_out <= words_out + 2'd1;
        end
    end

endmodule
