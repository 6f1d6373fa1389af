`timescale 1ns / 1ps

// Outputs of the sequencer known after reset, in Icarus
module seq_reset_tb;

    localparam int ResetCycles = 4;
    localparam int CheckCycles = 12;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       shift = 1'b0;
    logic       sdi = 1'b0;
    logic       start = 1'b0;
    logic       hit = 1'b0;
    logic       sdo;
    logic       busy;
    logic       inject;
    logic [1:0] ptrim;

    sequencer dut (.*);

    always #50 clk = ~clk;

    logic [4:0] unknown;
    string      names[5] = '{"sdo", "busy", "inject", "ptrim[0]", "ptrim[1]"};

    function automatic logic [4:0] unknown_bits();
        logic [4:0] outputs;
        logic [4:0] bits;
        outputs = {ptrim, inject, busy, sdo};
        for (int bit_index = 0; bit_index < 5; bit_index++)
            bits[bit_index] = $isunknown(outputs[bit_index]);
        return bits;
    endfunction

    int unknown_outputs;

    initial begin
        unknown = '0;

        // Icarus sees no falling edge of a rst_n that is low from time zero,
        // so the reset acts on the first rising edge of clk.
        repeat (ResetCycles) @(negedge clk);
        unknown |= unknown_bits();

        // release as the tester does, 10 ns after a falling edge
        #10 rst_n = 1'b1;
        repeat (CheckCycles) begin
            @(negedge clk);
            unknown |= unknown_bits();
        end

        unknown_outputs = 0;
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            if (unknown[bit_index]) begin
                $display("unknown output: %s", names[bit_index]);
                unknown_outputs++;
            end
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #100us;
        $fatal(1, "seq_reset: time-out");
    end

endmodule
