module pima_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       vm,
    input  logic       cm,
    input  logic       cmp,
    output logic       done,
    output logic [5:0] trim,
    output logic       cmp_en,
    output logic       half_en,
    output logic       strobe,
    output logic       sw_y_in,
    output logic       sw_y_cm,
    output logic       sw_rx,
    output logic       sw_x_in,
    output logic       sw_out,
    output logic       sw_load,
    output logic       sw_clamp,
    output logic       bias_on
);

    localparam logic [1:0] PARK = 2'd0;
    localparam logic [1:0] TRIM = 2'd1;
    localparam logic [1:0] VOLT = 2'd2;
    localparam logic [1:0] CURR = 2'd3;

    localparam logic [3:0] STEP_MSB_DECISION = 4'd6;
    localparam logic [3:0] STEP_LSB_DECISION = 4'd11;
    localparam logic [3:0] STEP_DONE = 4'd12;
    localparam logic [3:0] STEP_LAST = 4'd13;

    // enable synchroniser, also the reset of everything below
    logic en_meta, reset_n;

    always_ff @(posedge clk or negedge en)
        if (!en) begin
            en_meta <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            reset_n <= en_meta;
        end

    // mode synchronisers
    logic vm_meta, vm_sync, cm_meta, cm_sync;

    always_ff @(posedge clk or negedge en)
        if (!en) begin
            vm_meta <= 1'b0;
            vm_sync <= 1'b0;
            cm_meta <= 1'b0;
            cm_sync <= 1'b0;
        end else begin
            vm_meta <= vm;
            vm_sync <= vm_meta;
            cm_meta <= cm;
            cm_sync <= cm_meta;
        end

    logic [1:0] mode;

    always_comb
        if (vm_sync && !cm_sync)
            mode = VOLT;
        else if (cm_sync && !vm_sync)
            mode = CURR;
        else
            mode = PARK;

    // sequence counter
    logic [3:0] step;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            step <= 4'd0;
        else if (step != STEP_LAST)
            step <= step + 4'd1;

    // state
    logic [1:0] state, state_next;

    always_comb begin
        state_next = state;
        case (state)
            PARK:
                if (step == 4'd0)
                    state_next = TRIM;
                else
                    state_next = mode;
            TRIM:
                if (step == STEP_LSB_DECISION)
                    state_next = mode;
            default:
                if (mode != state)
                    state_next = PARK;
        endcase
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            state <= PARK;
        else
            state <= state_next;

    // successive approximation register
    logic [2:0] bit_index;

    assign bit_index = 3'(STEP_LSB_DECISION - step);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            trim    <= 6'b000000;
            cmp_en  <= 1'b0;
            half_en <= 1'b0;
            done    <= 1'b0;
        end else begin
            if (state == PARK && step == 4'd0) begin
                trim    <= 6'b100000;
                cmp_en  <= 1'b1;
                half_en <= 1'b1;
            end

            if (step >= STEP_MSB_DECISION && step <= STEP_LSB_DECISION) begin
                trim[bit_index] <= cmp;
                if (bit_index != 3'd0)
                    trim[bit_index - 3'd1] <= 1'b1;
            end

            if (step == STEP_LSB_DECISION) begin
                cmp_en  <= 1'b0;
                half_en <= 1'b0;
            end

            if (step == STEP_DONE)
                done <= 1'b1;
        end

    // last selected mode, for the clamps in PARK and TRIM
    logic curr_last, curr_last_next;

    always_comb
        if (mode == CURR)
            curr_last_next = 1'b1;
        else if (mode == VOLT)
            curr_last_next = 1'b0;
        else
            curr_last_next = curr_last;

    // Until a mode is registered after reset, no mode counts as the last one,
    // so the clamps stay open unless the pins select CM alone.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            curr_last <= 1'b0;
        else
            curr_last <= curr_last_next;

    // switch targets, taken on the rising edge, one bit each for
    // y_in, y_cm, rx, x_in, out, load and clamp
    localparam int Y_IN = 6, Y_CM = 5, RX = 4, X_IN = 3, OUT = 2, LOAD = 1, CLAMP = 0;
    localparam logic [6:0] TARGET_PARK = 7'b0110010;

    logic park_next;
    logic [6:0] target_rise;

    assign park_next = state_next == PARK || state_next == TRIM;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            target_rise <= TARGET_PARK;
        else
            target_rise <= {state_next == VOLT, state_next != VOLT, state_next != CURR,
                            state_next == CURR, !park_next, park_next, park_next && curr_last_next};

    // falling-edge copies
    // In reset S1 and every output gate are open, so the parked set closes on
    // the first falling edge after reset ends. A gate that closed on a clock
    // edge while EN is low would need a flop that EN does not reset, and that
    // flop is unknown at power-up until the clock runs.
    localparam logic [6:0] FALL_RESET = 7'b0010000;

    logic [6:0] target_fall;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n)
            target_fall <= FALL_RESET;
        else
            target_fall <= target_rise;

    // copies of the next rising edge
    logic rx_hold, x_in_hold, clamp_hold;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            rx_hold    <= 1'b1;
            x_in_hold  <= 1'b0;
            clamp_hold <= 1'b0;
        end else begin
            rx_hold    <= target_fall[RX];
            x_in_hold  <= target_fall[X_IN];
            clamp_hold <= target_fall[CLAMP];
        end

    // a mode registered since reset
    // The pins keep deciding the clamps for two and a half cycles after the
    // first mode is registered. The last stage is taken on the falling edge,
    // so the pins' term never falls on a rising edge that moves a registered
    // clamp term.
    logic mode_valid, mode_settled, mode_late, mode_seen;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            mode_valid   <= 1'b0;
            mode_settled <= 1'b0;
            mode_late    <= 1'b0;
        end else begin
            mode_valid   <= mode_valid || mode != PARK;
            mode_settled <= mode_valid;
            mode_late    <= mode_settled;
        end

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n)
            mode_seen <= 1'b0;
        else
            mode_seen <= mode_late;

    // CM alone at the end of reset, held from EN rising
    // A current source held on CM through reset keeps its clamps if CM is
    // released before the synchroniser registers it, unless VM is selected.
    logic reset_curr;

    always_latch
        if (!en)
            reset_curr = cm && !vm;

    // gates from the mode pins, without the clock
    // While EN is low, and for two cycles after reset ends, S2 is closed
    // unless VM alone is selected. While EN is low the clamps close only with
    // CM alone, so a voltage sensor is never tied to VCM while the amplifier is
    // disabled, and until a mode is registered they close with CM alone, or
    // with CM alone held at EN rising and VM not set since. Once S1 is due to
    // close they open.
    // S1 opens at once, and the interlock in the level shifters holds S2 open
    // until S1's gate is off. The raw EN term sets these gates before the
    // registered terms clear when EN falls, and the step term keeps them until
    // the flops hold the same values.
    // S5 and S6 stay open in reset: X follows R_X, and a current source at the
    // pin returns through the clamps. Closed with the clamps, they would join
    // the untrimmed offset of X to VCM through the clamps for the whole reset.
    logic pins_hold, pins_to_vcm, pins_clamp;

    assign pins_hold   = !en || step[3:1] == 3'd0;
    assign pins_to_vcm = pins_hold && !(vm && !cm);
    assign pins_clamp  = (!en || !mode_seen && !target_rise[Y_IN]) && (cm || reset_curr) && !vm;

    // break before make: open on a rising edge, close on the next falling edge
    assign sw_y_in = target_rise[Y_IN] && target_fall[Y_IN];
    assign sw_y_cm = target_rise[Y_CM] && target_fall[Y_CM] || pins_to_vcm;
    assign sw_out  = target_rise[OUT] && target_fall[OUT];
    assign sw_load = target_rise[LOAD] && target_fall[LOAD];

    // The X gates make before they break instead. S3 and S4 or S5 and S6
    // close on a falling edge and the others open on the next rising edge, so
    // the conveyor loop is never open and its op-amp never saturates. The
    // overlap joins only the clamped pin to R_X, which X already follows.
    assign sw_rx   = target_fall[RX] || rx_hold;
    assign sw_x_in = target_fall[X_IN] || x_in_hold;

    // The clamps close on the rising edge that starts a change. Towards CURR
    // they open on the rising edge after S5 and S6 close, so a current source
    // at the pin never sees it float. Towards VOLT they open on the rising
    // edge that opens S2, before S1 closes on the falling edge.
    assign sw_clamp = target_rise[CLAMP] || (target_fall[CLAMP] || clamp_hold) && !target_rise[Y_IN]
                      || pins_clamp;

    // comparator strobe, high (latch in reset) outside TRIM
    // The gate opens on a falling edge, through a copy of cmp_en taken on that
    // edge, and closes with cmp_en on a rising edge. Either change moves the
    // strobe the way the clock edge beside it does, so no runt pulse can reach
    // the 3.3 V side whatever the skew. EN falling may raise it at once, which
    // only resets the latch.
    logic cmp_en_fall;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n)
            cmp_en_fall <= 1'b0;
        else
            cmp_en_fall <= cmp_en;

    assign strobe = clk || !(cmp_en && cmp_en_fall);

    // analog bias, straight from the pin
    // EN is not synchronised here, so the bias is off for all of EN low, with
    // the clock stopped too, and starts as EN rises, two cycles ahead of the
    // trim.
    assign bias_on = en;

endmodule
