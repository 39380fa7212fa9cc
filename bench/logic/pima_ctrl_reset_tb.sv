`timescale 1ns/1ps

module pima_ctrl_reset_tb;

    localparam real HALF = 5_000.0;
    localparam int UNITS = 24;

    // clock: held low, held high, or running from power-up
    localparam int HELD_LOW = 0, HELD_HIGH = 1, RUNNING = 2;

    localparam real EN_LOW = 2_000.0;
    localparam real EN_HIGH = 200_000.0;
    localparam real CLOCK_START = 250_000.0;
    localparam real END = 500_000.0;

    logic [17:0] unknown [UNITS];
    logic checking = 1'b0;
    logic tick = 1'b0;

    always #(1_000.0) tick = !tick;

    // Each unit powers up on its own, with EN unknown or high before it
    // falls, one setting of the mode pins and one of the clock. A held clock
    // stays held after EN rises and starts 50 us later.
    for (genvar index = 0; index < UNITS; index++) begin : unit
        localparam int CLOCK = index % 3;
        localparam logic EN_START_HIGH = (index / 3) % 2;
        localparam logic [1:0] PINS = index / 6;

        logic clk, en, vm, cm;
        logic cmp = 1'b0;
        logic done, cmp_en, half_en, strobe;
        logic [5:0] trim;
        logic sw_y_in, sw_y_cm, sw_rx, sw_x_in, sw_out, sw_load, sw_clamp, bias_on;
        wire [17:0] outputs;

        pima_ctrl dut (
            .clk, .en, .vm, .cm, .cmp, .done, .trim, .cmp_en, .half_en, .strobe,
            .sw_y_in, .sw_y_cm, .sw_rx, .sw_x_in, .sw_out, .sw_load, .sw_clamp, .bias_on
        );

        assign #0.001 outputs = {bias_on, strobe, done, trim, cmp_en, half_en, sw_y_in, sw_y_cm, sw_rx, sw_x_in, sw_out,
                                 sw_load, sw_clamp};

        initial begin
            clk = CLOCK == HELD_HIGH;
            en = EN_START_HIGH ? 1'b1 : 1'bx;
            {vm, cm} = PINS;
            unknown[index] = 18'd0;
            #(EN_LOW);
            en = 1'b0;
            #(EN_HIGH - EN_LOW);
            en = 1'b1;
        end

        initial
            if (CLOCK == RUNNING) begin
                forever #(HALF) clk = !clk;
            end else begin
                #(CLOCK_START);
                forever #(HALF) clk = !clk;
            end

        // every change, and every microsecond, from 1 ns after EN falls
        always @(outputs or tick)
            if (checking)
                for (int bit_index = 0; bit_index < 18; bit_index++)
                    if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1 && !unknown[index][bit_index]) begin
                        unknown[index][bit_index] = 1'b1;
                        $display("FAIL at %0.3f us: output %0d unknown after reset, clock %s, EN %s before reset, VM %b, CM %b",
                                 $realtime / 1000.0, bit_index,
                                 CLOCK == RUNNING ? "running" : CLOCK == HELD_HIGH ? "held high" : "held low",
                                 EN_START_HIGH ? "high" : "unknown", PINS[1], PINS[0]);
                    end
    end

    initial begin
        int count;
        #(EN_LOW + 1.0);
        checking = 1'b1;
        #(END - EN_LOW - 1.0);
        count = 0;
        for (int index = 0; index < UNITS; index++)
            count += $countones(unknown[index]);
        $display("resets = %0d", UNITS);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
