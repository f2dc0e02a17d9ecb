// Sinc3 decimator reset test

`timescale 1ns / 1ps

module sinc3_reset_tb;

    localparam real Period = 62.5;

    logic        clk = 1'b0;
    logic        running = 1'b0;
    logic        pd = 1'bx;
    logic        bit_in = 1'bx;
    logic [18:0] word;
    logic        valid;
    logic        settling;
    logic [15:0] lfsr = 16'hace1;
    logic        checking = 1'b0;
    integer      unknown_outputs = 0;
    integer      checks = 0;

    sinc3_decimator dut (
        .clk(clk),
        .pd(pd),
        .bit_in(bit_in),
        .word(word),
        .valid(valid),
        .settling(settling)
    );

    always begin
        #(Period / 2);
        if (running) clk = ~clk;
    end

    // Count each output that is X or Z
    task check_outputs(input [8*24-1:0] where);
        begin
            checks = checks + 1;
            if ($isunknown(word)) begin
                if (unknown_outputs < 5) $display("%0s: word is %b", where, word);
                unknown_outputs = unknown_outputs + 1;
            end
            if ($isunknown(valid)) begin
                if (unknown_outputs < 5) $display("%0s: valid is %b", where, valid);
                unknown_outputs = unknown_outputs + 1;
            end
            if ($isunknown(settling)) begin
                if (unknown_outputs < 5) $display("%0s: settling is %b", where, settling);
                unknown_outputs = unknown_outputs + 1;
            end
        end
    endtask

    always @(negedge clk) if (checking) check_outputs("running");

    // Drive known bits once PD is low, unknown ones while it is high
    always @(negedge clk) begin
        #3;
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        bit_in <= pd ? 1'bx : lfsr[0];
    end

    initial begin
        // Assert PD with the clock stopped
        $display("reset: PD asserted with the clock stopped");
        #100;
        pd = 1'b1;
        #5;
        check_outputs("PD, clock stopped");
        checking = 1'b1;

        // Start the clock under PD, then release
        $display("reset: clock started under PD");
        running = 1'b1;
        repeat (10) @(posedge clk);
        #20;
        pd = 1'b0;
        $display("reset: PD released");
        repeat (64 * 6) @(posedge clk);

        // Assert PD again in the middle of a word
        $display("reset: PD asserted and released while running");
        #7;
        pd = 1'b1;
        repeat (3) @(posedge clk);
        #41;
        pd = 1'b0;
        repeat (64 * 5 + 13) @(posedge clk);

        $display("reset: %0d checks", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
