`timescale 1ns / 1ps

// Test-mode sequencer of the channel. A tester loads a 39-bit chain over
// shift and sdi, and a rising edge of start then fires n_pulses injections of
// 64 cycles, one every spacing cycles (at least 128). Each rising edge of hit
// sets a capture flop clocked by hit itself, and the 40 cycles after each
// falling edge of inject count once if the synchronised capture or the
// synchronised hit level is high, so a hit shorter than a clock period and a
// baseline that sits above the threshold both count. The count of a run is
// read back at the head of the next shift and cannot pass n_pulses, so it
// never wraps.
//
// | chain bits | field         |
// |------------|---------------|
// | 0-9        | count[9:0]    |
// | 10         | test_en       |
// | 11-20      | n_pulses[9:0] |
// | 21-36      | spacing[15:0] |
// | 37-38      | ptrim[1:0]    |
//
// Bit 0 drives sdo and sdi enters at bit 38. Every field therefore moves LSB
// first in both directions, and a shift of 39 clocks returns the last count
// followed by the configuration last loaded.

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       shift,
    input  logic       sdi,
    input  logic       start,
    input  logic       hit,
    output logic       sdo,
    output logic       busy,
    output logic       inject,
    output logic [1:0] ptrim
);

    localparam int ChainBits    = 39;
    localparam int InjectCycles = 64;
    localparam int WindowCycles = 40;
    localparam int MinSpacing   = 128;
    localparam int SyncLatency  = 2;

    // Window on the synchronised hit and capture, shifted by the synchroniser
    // latency so that it matches hits arriving at the pin 0 to 39 cycles after
    // the falling edge of inject.
    localparam logic [15:0] WindowOpen  = 16'(InjectCycles + SyncLatency);
    localparam logic [15:0] WindowClose = 16'(InjectCycles + SyncLatency + WindowCycles);

    // The capture clear rises two cycles before inject falls and is released
    // a cycle later, so the capture flop is free again when the plate falls.
    localparam logic [15:0] ClearPhase = 16'(InjectCycles - 3);

    logic [ChainBits-1:0] chain;
    logic        shift_q;
    logic        start_q;

    logic        test_en;
    logic [9:0]  n_pulses;
    logic [15:0] spacing;

    logic        hit_meta;
    logic        hit_sync;

    logic        captured;
    logic        capture_clear;
    logic        capture_meta;
    logic        capture_sync;

    logic [9:0]  count;
    logic [9:0]  remaining;
    logic [15:0] phase;
    logic        counted;

    logic [15:0] period_last;
    logic        start_rise;
    logic        hit_seen;
    logic        in_window;

    assign period_last = (spacing < 16'(MinSpacing)) ? 16'(MinSpacing - 1) : spacing - 16'd1;
    assign start_rise  = start & ~start_q;
    assign hit_seen    = hit_sync | capture_sync;
    assign in_window   = (phase >= WindowOpen) && (phase < WindowClose);

    assign sdo = chain[0];

    // Configuration chain and update register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            chain    <= '0;
            shift_q  <= 1'b0;
            test_en  <= 1'b0;
            n_pulses <= '0;
            spacing  <= '0;
            ptrim    <= '0;
        end else begin
            shift_q <= shift;

            // The count field follows the counter until shift rises, then
            // holds while it is shifted out.
            if (shift)
                chain <= {sdi, chain[ChainBits-1:1]};
            else
                chain[9:0] <= count;

            if (shift_q && !shift)
                {ptrim, spacing, n_pulses, test_en} <= chain[ChainBits-1:10];
        end
    end

    // Hit capture
    // hit clocks this flop and the clk domain clears it asynchronously, so
    // the clear's release is a crossing into the hit domain. It is released a
    // cycle before inject falls and never moves on the edge that drops the
    // plate, to avoid losing a fast hit to the clear's recovery. Between runs
    // the clear is held.
    always_ff @(posedge hit or posedge capture_clear) begin
        if (capture_clear)
            captured <= 1'b0;
        else
            captured <= 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            capture_clear <= 1'b1;
        else
            capture_clear <= !busy || (phase == ClearPhase);
    end

    // Hit and capture synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hit_meta     <= 1'b0;
            hit_sync     <= 1'b0;
            capture_meta <= 1'b0;
            capture_sync <= 1'b0;
        end else begin
            hit_meta     <= hit;
            hit_sync     <= hit_meta;
            capture_meta <= captured;
            capture_sync <= capture_meta;
        end
    end

    // Pulse train and hit counter
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_q   <= 1'b0;
            busy      <= 1'b0;
            inject    <= 1'b0;
            remaining <= '0;
            phase     <= '0;
            counted   <= 1'b0;
            count     <= '0;
        end else begin
            start_q <= start;

            if (!busy) begin
                if (start_rise && test_en) begin
                    count     <= '0;
                    counted   <= 1'b0;
                    phase     <= '0;
                    remaining <= n_pulses;
                    busy      <= (n_pulses != 0);
                    inject    <= (n_pulses != 0);
                end
            end else begin
                if (hit_seen && in_window && !counted) begin
                    counted <= 1'b1;
                    count   <= count + 10'd1;
                end

                if (phase == 16'(InjectCycles - 1))
                    inject <= 1'b0;

                if (phase >= period_last) begin
                    phase   <= '0;
                    counted <= 1'b0;
                    if (remaining == 10'd1) begin
                        busy <= 1'b0;
                    end else begin
                        remaining <= remaining - 10'd1;
                        inject    <= 1'b1;
                    end
                end else begin
                    phase <= phase + 16'd1;
                end
            end
        end
    end

endmodule
