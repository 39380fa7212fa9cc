`timescale 1ns/1ps

module pima_ctrl_tb;

    localparam real PERIOD = 10_000.0;
    localparam real HALF = PERIOD / 2;

    // a gate may close only this long after its partner opened, half of the
    // controller's own half cycle
    localparam real GAP = 2_500.0;

    // the trim code and the half-step unit must hold this long before a strobe,
    // the settling time of a 16-unit step at ss_cold
    localparam real SETTLE = 2_400.0;

    localparam int NONE = 0, VOLTAGE = 1, CURRENT = 2;

    // stated trade-offs: a voltage sensor tied to VCM, or a current source left floating
    localparam int SENSOR_CLAMPED = 1, SOURCE_FLOATS = 2;

    // gate word: y_in, y_cm, rx, x_in, out, load, clamp
    localparam logic [6:0] WORD_VOLT = 7'b1010100;
    localparam logic [6:0] WORD_CURR = 7'b0101100;
    localparam logic [6:0] WORD_PARK = 7'b0110010;
    localparam logic [6:0] WORD_PARK_CLAMPED = 7'b0110011;
    localparam logic [6:0] WORD_RESET_VM = 7'b0010000;
    localparam logic [6:0] WORD_RESET_CLAMPED = 7'b0110001;
    localparam logic [6:0] WORD_RESET_OPEN = 7'b0110000;

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic en, vm = 1'b0, cm = 1'b0;
    logic cmp = 1'b0;

    logic done, cmp_en, half_en, strobe;
    logic [5:0] trim;
    logic sw_y_in, sw_y_cm, sw_rx, sw_x_in, sw_out, sw_load, sw_clamp;
    logic bias_on;

    pima_ctrl dut (
        .clk, .en, .vm, .cm, .cmp, .done, .trim, .cmp_en, .half_en, .strobe,
        .sw_y_in, .sw_y_cm, .sw_rx, .sw_x_in, .sw_out, .sw_load, .sw_clamp, .bias_on
    );

    // clock, rising edges at 5 us + k 10 us while it runs
    always #(HALF) if (clock_on) clk = !clk;

    // bookkeeping
    int failures = 0;
    int known_misses = 0;
    int checks = 0;
    int cases = 0;
    int case_misses = 0;
    string case_name = "power-up";
    string known = "";
    int known_kind = 0;
    int source = NONE;
    logic started = 1'b0;

    task automatic fail(input string text, input int trade = 0);
        if (known != "" && trade != 0 && trade == known_kind) begin
            known_misses++;
            case_misses++;
            $display("known miss (%s) at %0.3f us, case %s: %s", known, $realtime / 1000.0, case_name, text);
        end else begin
            failures++;
            $display("FAIL at %0.3f us, case %s: %s", $realtime / 1000.0, case_name, text);
        end
    endtask

    task automatic check(input bit good, input string text, input int trade = 0);
        checks++;
        if (!good)
            fail(text, trade);
    endtask

    // analog side

    // Outputs are judged 1 ps after they change, so that zero-time steps
    // between two flops of one edge are not taken for overlaps.
    wire [6:0] gates;
    wire [17:0] outputs;
    assign #0.001 gates = {sw_y_in, sw_y_cm, sw_rx, sw_x_in, sw_out, sw_load, sw_clamp};
    assign #0.001 outputs = {bias_on, strobe, done, trim, cmp_en, half_en, gates};

    localparam int Y_IN = 6, Y_CM = 5, RX = 4, X_IN = 3, OUT = 2, LOAD = 1, CLAMP = 0;

    // Comparator: decides on the strobe's falling edge, off while cmp_en is
    // low. The offset is in code steps, so the search must end on the nearest
    // code, and the half-step unit moves the threshold by half a step.
    real offset = 0.0;
    real trim_changed = -1.0e12, half_changed = -1.0e12, last_strobe = -1.0e12;

    always @(negedge strobe) begin
        if (started)
            check(cmp_en === 1'b1 && clk === 1'b0,
                  $sformatf("strobe fell with cmp_en %b and the clock %b, outside TRIM", cmp_en, clk));
        if (cmp_en === 1'b1) begin
            last_strobe = $realtime;
            check($realtime - trim_changed >= SETTLE && $realtime - half_changed >= SETTLE,
                  $sformatf("strobe %0.3f us after the code and %0.3f us after the half-step unit changed",
                            ($realtime - trim_changed) / 1000.0, ($realtime - half_changed) / 1000.0));
            check(half_en === 1'b1 && done === 1'b0 && gates[Y_IN] === 1'b0 && gates[X_IN] === 1'b0
                  && gates[OUT] === 1'b0,
                  $sformatf("strobe with half_en %b, done %b and gates %b, not in TRIM", half_en, done, gates));
            cmp <= offset + (half_en === 1'b1 ? 0.5 : 0.0) - trim > 0.0;
        end else begin
            cmp <= 1'b0;
        end
    end

    // the strobe rises with the clock, or as EN falling turns the comparator off
    always @(posedge strobe)
        if (started)
            check(clk === 1'b1 || en === 1'b0, "strobe rose without the clock or EN falling");

    // the bias follows EN itself, with or without the clock, judged on every
    // change of EN or of any output
    logic en_seen;
    assign #0.001 en_seen = en;

    always @(outputs or en_seen)
        if (started)
            check(outputs[17] === en_seen, $sformatf("bias_on %b with EN %b", outputs[17], en_seen));

    // outside TRIM the strobe idles high, so the 3.3 V side stays still
    always @(outputs)
        if (started && outputs[8] === 1'b0)
            check(outputs[16] === 1'b1, "strobe low with the comparator off");

    always @(half_en) half_changed = $realtime;

    real opened [7];
    real closed [7];
    logic [6:0] previous = 7'bxxxxxxx;

    initial
        for (int gate = 0; gate < 7; gate++) begin
            opened[gate] = -1.0e12;
            closed[gate] = -1.0e12;
        end

    function automatic string gate_name(input int gate);
        case (gate)
            6: return "S1 (sw_y_in)";
            5: return "S2 (sw_y_cm)";
            4: return "S3/S4 (sw_rx)";
            3: return "S5/S6 (sw_x_in)";
            2: return "S7/S8 (sw_out)";
            1: return "S9/S10 (sw_load)";
            default: return "S11/S12 (sw_clamp)";
        endcase
    endfunction

    // a gate that closes must find its partner open, and open for GAP
    task automatic break_before_make(input int closing, input int partner, input int trade,
                                     input bit interlocked);
        real gap;
        gap = $realtime - opened[partner];
        check(gates[partner] === 1'b0, $sformatf("%s closed while %s is closed", gate_name(closing),
                                                 gate_name(partner)), trade);
        if (gates[partner] === 1'b0 && !interlocked)
            check(gap >= GAP, $sformatf("%s closed %0.3f us after %s opened", gate_name(closing), gap / 1000.0,
                                        gate_name(partner)), trade);
    endtask

    // a gate that opens must find its partner closed, and closed for GAP
    task automatic make_before_break(input int opening, input int partner, input int trade = 0);
        real overlap;
        overlap = $realtime - closed[partner];
        check(gates[partner] === 1'b1, $sformatf("%s opened while %s is open", gate_name(opening),
                                                 gate_name(partner)), trade);
        if (gates[partner] === 1'b1)
            check(overlap >= GAP, $sformatf("%s opened %0.3f us after %s closed", gate_name(opening),
                                            overlap / 1000.0, gate_name(partner)), trade);
    endtask

    always @(gates) begin
        for (int gate = 0; gate < 7; gate++) begin
            if (gates[gate] === 1'b1 && previous[gate] !== 1'b1)
                closed[gate] = $realtime;
            if (gates[gate] === 1'b0 && previous[gate] !== 1'b0)
                opened[gate] = $realtime;
        end

        if (started) begin
            // Y gates. In reset S2 closes from the mode pins as S1 opens, and
            // the interlock beside the level shifters orders the two.
            if (gates[Y_CM] === 1'b1 && previous[Y_CM] !== 1'b1)
                break_before_make(Y_CM, Y_IN, 0, en === 1'b0);
            if (gates[Y_IN] === 1'b1 && previous[Y_IN] !== 1'b1)
                break_before_make(Y_IN, Y_CM, 0, 0);

            // output gates
            if (gates[OUT] === 1'b1 && previous[OUT] !== 1'b1)
                break_before_make(OUT, LOAD, 0, 0);
            if (gates[LOAD] === 1'b1 && previous[LOAD] !== 1'b1)
                break_before_make(LOAD, OUT, 0, 0);

            // clamps against S1
            if (gates[Y_IN] === 1'b1 && previous[Y_IN] !== 1'b1)
                break_before_make(Y_IN, CLAMP, 0, 0);
            if (gates[CLAMP] === 1'b1 && previous[CLAMP] !== 1'b1) begin
                if (source == VOLTAGE)
                    break_before_make(CLAMP, Y_IN, SENSOR_CLAMPED, 0);
                else
                    check(gates[Y_IN] === 1'b0, "S11/S12 (sw_clamp) closed while S1 (sw_y_in) is closed");
            end

            // X gates make before they break, and the clamps against S5/S6 on
            // a current source. EN falling switches them on one event (T2).
            check(gates[RX] === 1'b1 || gates[X_IN] === 1'b1,
                  "S3/S4 and S5/S6 both open, the conveyor loop is open");
            if (en === 1'b1) begin
                if (gates[RX] === 1'b0 && previous[RX] === 1'b1)
                    make_before_break(RX, X_IN);
                if (gates[X_IN] === 1'b0 && previous[X_IN] === 1'b1)
                    make_before_break(X_IN, RX);
                if (source == CURRENT && gates[X_IN] === 1'b0 && previous[X_IN] === 1'b1)
                    make_before_break(X_IN, CLAMP, SOURCE_FLOATS);
                if (source == CURRENT && gates[CLAMP] === 1'b0 && previous[CLAMP] === 1'b1)
                    make_before_break(CLAMP, X_IN, SOURCE_FLOATS);
            end

            // the pins against their source
            if (source == CURRENT)
                check(gates[CLAMP] === 1'b1 || gates[X_IN] === 1'b1,
                      "current-source pin floats, no clamp or X gate holds it", SOURCE_FLOATS);
            if (source == VOLTAGE) begin
                check(gates[CLAMP] !== 1'b1, "clamps tie the voltage sensor to VCM", SENSOR_CLAMPED);
                check(gates[X_IN] !== 1'b1, "S5/S6 join the voltage sensor to X");
            end
        end
        previous = gates;
    end

    // unknown outputs after the first EN edge
    always @(outputs or started)
        if (started)
            check(!$isunknown(outputs), $sformatf("unknown output, %b", outputs));

    // source changes are judged at once, not at the next gate change
    always @(source)
        if (started) begin
            if (source == CURRENT)
                check(gates[CLAMP] === 1'b1 || gates[X_IN] === 1'b1, "current source applied to a floating pin",
                      SOURCE_FLOATS);
            if (source == VOLTAGE)
                check(gates[CLAMP] !== 1'b1 && gates[X_IN] !== 1'b1, "voltage sensor applied to a clamped pin or X",
                      SENSOR_CLAMPED);
        end

    // after DONE the code holds, and DONE falls only with EN
    real en_rose = -1.0, msb_strobe = -1.0;
    logic [5:0] trim_before = 6'd0;

    always @(posedge en) begin
        en_rose = $realtime;
        msb_strobe = -1.0;
    end

    always @(negedge done)
        if (started)
            check(en === 1'b0, "DONE fell while EN is high");

    always @(trim) begin
        trim_changed = $realtime;
        if (done === 1'b1 && en === 1'b1)
            check(1'b0, $sformatf("trim code changed from %0d to %0d after DONE", trim_before, trim));
        if (trim_before === 6'b100000 && msb_strobe < 0.0 && en === 1'b1)
            msb_strobe = last_strobe;
        trim_before = trim;
    end

    // sequences

    task automatic begin_case(input string name, input string trade_off = "", input int trade_kind = 0);
        if (known != "" && case_misses == 0)
            $display("note: case %s ran without a miss of its stated trade-off %s", case_name, known);
        cases++;
        case_name = name;
        known = trade_off;
        known_kind = trade_kind;
        case_misses = 0;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // pin edges fall a quarter cycle after a rising edge unless a case says otherwise
    task automatic after_edge(input real delay = 2_500.0);
        @(posedge clk);
        #(delay);
    endtask

    task automatic pins(input logic voltage_mode, input logic current_mode);
        vm = voltage_mode;
        cm = current_mode;
    endtask

    // A sensor of the other kind is connected five cycles after the mode pins
    // change, once the synchronisers, the one-cycle PARK and the X gates'
    // overlap are over. Nothing is on the pins in between.
    task automatic change_mode(input logic voltage_mode, input logic current_mode, input int new_source);
        pins(voltage_mode, current_mode);
        if (new_source != source) begin
            source = NONE;
            cycles(5);
            #(2_500.0);
            source = new_source;
        end
    endtask

    function automatic int nearest_code(input real value);
        int code;
        code = $rtoi(value + 64.5) - 64;
        if (code < 0)
            return 0;
        if (code > 63)
            return 63;
        return code;
    endfunction

    task automatic expect_state(input string what, input logic [6:0] word, input logic comparator = 1'b0);
        check(gates === word && cmp_en === comparator && half_en === comparator,
              $sformatf("%s: gates %b, cmp_en %b, half_en %b, expected gates %b, cmp_en and half_en %b",
                        what, gates, cmp_en, half_en, word, comparator));
    endtask

    function automatic logic [6:0] mode_word(input logic voltage_mode, input logic current_mode,
                                            input logic clamped);
        if (voltage_mode && !current_mode)
            return WORD_VOLT;
        if (current_mode && !voltage_mode)
            return WORD_CURR;
        return clamped ? WORD_PARK_CLAMPED : WORD_PARK;
    endfunction

    // DONE must come within 16 rising edges of EN, on the nearest code
    task automatic finish_trim(input real nulling_offset);
        int edges, expected;
        edges = 0;
        expected = nearest_code(nulling_offset);
        while (done !== 1'b1 && edges < 20) begin
            @(posedge clk);
            edges++;
            #(0.01);
        end
        check(done === 1'b1, $sformatf("no DONE within 20 cycles of EN, offset %0.2f steps", nulling_offset));
        if (done === 1'b1) begin
            check(edges <= 16, $sformatf("DONE %0d rising edges and %0.2f cycles after EN", edges,
                                         ($realtime - en_rose) / PERIOD));
            check(trim === expected, $sformatf("trim ended on %0d for an offset of %0.2f steps, expected %0d",
                                               trim, nulling_offset, expected));
            check(msb_strobe - en_rose >= 75_000.0,
                  $sformatf("MSB decided on the strobe %0.3f us after EN", (msb_strobe - en_rose) / 1000.0));
            check(cmp_en === 1'b0 && half_en === 1'b0, "comparator or half-step unit still on at DONE");
        end
    endtask

    task automatic trim_at(input real phase, input real nulling_offset);
        offset = nulling_offset;
        after_edge(phase);
        en = 1'b1;
        finish_trim(nulling_offset);
    endtask

    // reset follows the pins, without the clock
    task automatic expect_reset(input string what);
        logic [6:0] word;
        #(0.01);
        if (vm === 1'b1 && cm === 1'b0)
            word = WORD_RESET_VM;
        else if (cm === 1'b1 && vm === 1'b0)
            word = WORD_RESET_CLAMPED;
        else
            word = WORD_RESET_OPEN;
        check(gates === word && cmp_en === 1'b0 && half_en === 1'b0 && done === 1'b0 && trim === 6'd0,
              $sformatf("%s: gates %b, cmp_en %b, half_en %b, done %b, trim %0d, expected gates %b, the rest low",
                        what, gates, cmp_en, half_en, done, trim, word));
    endtask

    task automatic en_low(input real phase = 2_500.0);
        after_edge(phase);
        en = 1'b0;
        expect_reset("EN low");
    endtask

    // a case that needs other pins starts from reset, nothing on the pins
    // while EN falls and they change
    task automatic setup(input logic voltage_mode, input logic current_mode, input int new_source);
        source = NONE;
        if (en !== 1'b0)
            en_low();
        pins(voltage_mode, current_mode);
        #(10.0);
        source = new_source;
    endtask

    // the mode pins change a given number of cycles into the trim, and the
    // trim must still end on its code and enter the new pins' state
    task automatic change_in_trim(input string name, input int step, input logic from_vm, input logic from_cm,
                                  input int from_source, input logic to_vm, input logic to_cm, input int to_source,
                                  input real nulling_offset, input string state, input logic [6:0] word);
        begin_case($sformatf("%s %0d cycles into the trim", name, step));
        setup(from_vm, from_cm, from_source);
        offset = nulling_offset;
        after_edge(3_000.0);
        en = 1'b1;
        cycles(step);
        #(2_500.0);
        change_mode(to_vm, to_cm, to_source);
        finish_trim(nulling_offset);
        cycles(5);
        expect_state(state, word);
    endtask

    // PARK after a trim with neither pin or both, then VM alone for a given
    // number of half cycles, then CM alone, which must end in CURR
    task automatic vm_then_cm_in_park(input string name, input logic both, input real nulling_offset,
                                      input int delay);
        begin_case(name);
        setup(both, both, NONE);
        trim_into(both, both, nulling_offset);
        after_edge(7_500.0);
        pins(1, 0);
        #(HALF * delay);
        pins(0, 1);
        cycles(6);
        expect_state("CURR", WORD_CURR);
    endtask

    task automatic stop_clock;
        @(negedge clk);
        clock_on = 1'b0;
    endtask

    // trim in a mode and let the parked set or the mode's gates settle
    task automatic trim_into(input logic voltage_mode, input logic current_mode, input real nulling_offset,
                             input real phase = 2_500.0);
        pins(voltage_mode, current_mode);
        trim_at(phase, nulling_offset);
        cycles(3);
        expect_state("after the trim", mode_word(voltage_mode, current_mode, 1'b0));
    endtask

    // EN is unknown at power-up and then held low, the clock held
    initial begin
        en = 1'bx;
        #(1_000.0);
        en = 1'b0;
        #(1.0);
        started = 1'b1;
    end

    // points after EN, which rises 2.5 us after a clock edge, before the next edge
    real releases [4] = '{100.0, 2_500.0, 5_100.0, 7_400.0};

    localparam int PHASES = 8;
    real phases [PHASES] = '{500.0, 1_800.0, 3_100.0, 4_400.0, 5_700.0, 7_000.0, 8_300.0, 9_600.0};

    initial begin : sequences
        int count;
        logic [1:0] setting;
        logic voltage_mode, current_mode;

        #(1_500.0);

        // reset and EN rising with the clock held, for each setting of the pins
        for (int index = 0; index < 4; index++) begin
            setting = index;
            voltage_mode = setting[1];
            current_mode = setting[0];
            begin_case($sformatf("clock held through reset and EN rising, VM %b, CM %b", voltage_mode,
                                 current_mode));
            if (clock_on) begin
                en_low();
                stop_clock;
            end
            setup(voltage_mode, current_mode, current_mode && !voltage_mode ? CURRENT : VOLTAGE);
            #(50_000.0);
            expect_reset("reset, clock held");
            en = 1'b1;
            #(50_000.0);
            expect_reset("EN high, clock still held");
            offset = 20.3;
            clock_on = 1'b1;
            finish_trim(20.3);
            cycles(3);
            expect_state("after the trim", mode_word(voltage_mode, current_mode, 1'b0));
        end

        // every threshold, EN rising at eight places in the cycle
        begin_case("trim sweep, VM alone, voltage sensor");
        setup(1, 0, VOLTAGE);
        count = 0;
        for (int code = 0; code < 64; code++)
            for (int side = 0; side < 2; side++) begin
                trim_at(phases[count % PHASES], code + (side == 0 ? -0.3 : 0.3));
                cycles(2);
                expect_state("VOLT after the trim", WORD_VOLT);
                en_low();
                cycles(1);
                count++;
            end

        begin_case("trims in CURR, current source");
        setup(0, 1, CURRENT);
        trim_into(0, 1, 5.3);
        en_low();
        trim_into(0, 1, 58.8, 6_000.0);

        begin_case("trims in PARK, voltage sensor");
        setup(0, 0, VOLTAGE);
        trim_into(0, 0, 31.6);
        setup(1, 1, VOLTAGE);
        trim_into(1, 1, 32.4, 9_000.0);

        // mode changes by the pins, the sensor matching the mode
        begin_case("VOLT to PARK by VM falling and back");
        setup(1, 0, VOLTAGE);
        trim_into(1, 0, 11.2);
        after_edge();
        pins(0, 0);
        cycles(5);
        expect_state("PARK", WORD_PARK);
        after_edge();
        pins(1, 0);
        cycles(5);
        expect_state("VOLT again", WORD_VOLT);

        begin_case("VOLT to PARK by CM rising (VM = CM) and back");
        after_edge();
        pins(1, 1);
        cycles(5);
        expect_state("PARK", WORD_PARK);
        after_edge();
        pins(1, 0);
        cycles(5);
        expect_state("VOLT again", WORD_VOLT);

        begin_case("one-cycle and half-cycle PARK in VOLT");
        after_edge();
        pins(0, 0);
        #(PERIOD);
        pins(1, 0);
        cycles(5);
        expect_state("VOLT after one cycle of VM low", WORD_VOLT);
        after_edge(7_500.0);
        pins(0, 0);
        #(HALF);
        pins(1, 0);
        cycles(5);
        expect_state("VOLT after half a cycle of VM low", WORD_VOLT);

        begin_case("VOLT to CURR directly");
        after_edge();
        change_mode(0, 1, CURRENT);
        cycles(3);
        expect_state("CURR", WORD_CURR);

        begin_case("CURR to PARK by CM falling and back (R12)");
        after_edge();
        pins(0, 0);
        cycles(5);
        expect_state("PARK, clamped", WORD_PARK_CLAMPED);
        cycles(5);
        after_edge();
        pins(0, 1);
        cycles(5);
        expect_state("CURR again", WORD_CURR);

        begin_case("CURR to PARK by VM rising (VM = CM) and back");
        after_edge();
        pins(1, 1);
        cycles(5);
        expect_state("PARK, clamped", WORD_PARK_CLAMPED);
        after_edge();
        pins(0, 1);
        cycles(5);
        expect_state("CURR again", WORD_CURR);

        begin_case("one-cycle and half-cycle PARK in CURR");
        after_edge();
        pins(0, 0);
        #(PERIOD);
        pins(0, 1);
        cycles(5);
        expect_state("CURR after one cycle of CM low", WORD_CURR);
        after_edge(7_500.0);
        pins(0, 0);
        #(HALF);
        pins(0, 1);
        cycles(5);
        expect_state("CURR after half a cycle of CM low", WORD_CURR);

        begin_case("CURR to VOLT directly");
        after_edge();
        change_mode(1, 0, VOLTAGE);
        cycles(3);
        expect_state("VOLT", WORD_VOLT);

        begin_case("VOLT to CURR, PARK and VOLT (S5)");
        after_edge();
        change_mode(0, 1, CURRENT);
        cycles(3);
        expect_state("CURR", WORD_CURR);
        after_edge();
        pins(0, 0);
        cycles(5);
        expect_state("PARK, clamped", WORD_PARK_CLAMPED);
        after_edge();
        change_mode(1, 0, VOLTAGE);
        cycles(3);
        expect_state("VOLT", WORD_VOLT);

        // EN falling in each mode and the retrim
        begin_case("EN falling in VOLT and retrim");
        en_low();
        cycles(3);
        trim_into(1, 0, 44.7);

        begin_case("EN falling in CURR and retrim");
        setup(0, 1, CURRENT);
        trim_into(0, 1, 3.9);
        cycles(3);
        en_low();
        cycles(3);
        trim_into(0, 1, 2.2);

        // CM released with a current source on the pins, then EN low: the
        // source floats until CM is registered again, the usage limit of R23
        begin_case("EN falling in PARK after CURR and retrim", "R23", SOURCE_FLOATS);
        after_edge();
        pins(0, 0);
        cycles(5);
        en_low();
        cycles(3);
        trim_into(0, 0, 17.9);
        after_edge();
        pins(0, 1);
        // the first mode registered since reset leaves the clamps to the pins
        // for two more cycles
        cycles(6);
        expect_state("CURR", WORD_CURR);

        begin_case("EN falling in PARK after VOLT and retrim, nothing on the pins");
        setup(1, 0, NONE);
        trim_into(1, 0, 59.6);
        after_edge();
        pins(0, 0);
        cycles(5);
        expect_state("PARK", WORD_PARK);
        en_low();
        cycles(3);
        trim_into(0, 0, 60.1);

        // EN falling mid-trim, then a whole trim
        for (int mode = 0; mode < 2; mode++)
            for (int step = 1; step <= 14; step += 2) begin
                begin_case($sformatf("EN falling %0d cycles into the trim, %s", step,
                                     mode ? "CM alone" : "VM alone"));
                setup(!mode, mode, mode ? CURRENT : VOLTAGE);
                offset = 25.4;
                after_edge(4_000.0);
                en = 1'b1;
                cycles(step);
                en_low(1_000.0 * (1 + step % 8));
                cycles(2);
                trim_into(!mode, mode, 38.6);
            end

        // EN low for one cycle and for half a cycle
        for (int mode = 0; mode < 2; mode++)
            for (int length = 0; length < 2; length++) begin
                begin_case($sformatf("EN low for %s in %s", length ? "one cycle" : "half a cycle",
                                     mode ? "CURR" : "VOLT"));
                setup(!mode, mode, mode ? CURRENT : VOLTAGE);
                trim_at(2_500.0, 9.4 + 20.0 * length);
                cycles(2);
                after_edge();
                en = 1'b0;
                expect_reset("EN low");
                #(length ? PERIOD : HALF);
                en = 1'b1;
                finish_trim(9.4 + 20.0 * length);
                cycles(3);
                expect_state("after the retrim", mode_word(!mode, mode, 1'b0));
            end

        // the clock may stop after EN falls
        begin_case("clock stopped in reset, CM falling and rising in reset (S3)", "R23", SOURCE_FLOATS);
        setup(0, 1, CURRENT);
        trim_into(0, 1, 50.4);
        en_low();
        stop_clock;
        #(20_000.0);
        pins(0, 0);
        expect_reset("CM low in reset");
        #(40_000.0);
        pins(0, 1);
        expect_reset("CM high again in reset");
        #(40_000.0);
        clock_on = 1'b1;
        cycles(2);
        trim_into(0, 1, 13.3);

        begin_case("clock stopped in reset, VOLT");
        setup(1, 0, VOLTAGE);
        trim_into(1, 0, 41.9);
        en_low();
        stop_clock;
        #(100_000.0);
        expect_reset("clock stopped");
        clock_on = 1'b1;
        cycles(1);
        trim_into(1, 0, 41.9);

        // mode pins change during the trim, from the second cycle on
        for (int step = 2; step <= 14; step += 3) begin
            change_in_trim("CM to VM", step, 0, 1, CURRENT, 1, 0, VOLTAGE, 27.2, "VOLT", WORD_VOLT);
            change_in_trim("VM to CM", step, 1, 0, VOLTAGE, 0, 1, CURRENT, 36.8, "CURR", WORD_CURR);
            change_in_trim("CM to neither", step, 0, 1, CURRENT, 0, 0, CURRENT, 7.7, "PARK", WORD_PARK_CLAMPED);
        end

        // CM rising after each of the first ten half cycles, neither pin before (S4)
        for (int half = 1; half <= 10; half++) begin
            begin_case($sformatf("CM rising %0d half cycles after EN, neither pin before", half), "R23",
                       SOURCE_FLOATS);
            setup(0, 0, CURRENT);
            offset = 49.1;
            after_edge(3_000.0);
            en = 1'b1;
            #(HALF * half);
            pins(0, 1);
            finish_trim(49.1);
            cycles(3);
            expect_state("CURR", WORD_CURR);
        end

        // the former trade-offs T1, T4 and U4, which the pins-only clamps in reset remove
        begin_case("VM falling half a cycle before EN in VOLT (T1)");
        setup(1, 0, VOLTAGE);
        trim_into(1, 0, 23.0);
        after_edge(7_500.0);
        pins(0, 0);
        after_edge(2_500.0);
        en = 1'b0;
        expect_reset("EN low");
        #(20_000.0);
        pins(1, 0);
        cycles(2);
        trim_into(1, 0, 23.0);

        for (int half = 1; half <= 4; half++) begin
            begin_case($sformatf("VM rising %0d half cycles after EN, neither pin before (T4)", half));
            setup(0, 0, NONE);
            offset = 33.3;
            after_edge(3_000.0);
            en = 1'b1;
            #(HALF * half);
            pins(1, 0);
            #(1.0);
            source = VOLTAGE;
            finish_trim(33.3);
            cycles(3);
            expect_state("VOLT", WORD_VOLT);
        end

        for (int delay = 20; delay <= 50; delay += 10) begin
            begin_case($sformatf("VM falling %0d us after EN, VM alone through reset (U4)", delay));
            setup(1, 0, VOLTAGE);
            offset = 14.6;
            after_edge(2_500.0);
            en = 1'b1;
            #(delay * 1_000.0);
            pins(0, 0);
            finish_trim(14.6);
            cycles(3);
            expect_state("PARK", WORD_PARK);
            after_edge();
            pins(1, 0);
            cycles(5);
            expect_state("VOLT", WORD_VOLT);
        end

        // CM alone held through reset with a current source, released before
        // the synchroniser registers it, in half-cycle steps from EN (W2)
        for (int half = 1; half <= 6; half++) begin
            begin_case($sformatf("CM released %0d half cycles after EN, CM alone through reset", half));
            setup(0, 1, CURRENT);
            offset = 44.2;
            after_edge(2_500.0);
            en = 1'b1;
            #(HALF * half);
            pins(0, 0);
            finish_trim(44.2);
            cycles(3);
            expect_state("PARK, clamped", WORD_PARK_CLAMPED);
        end

        // CM alone through reset, then VM alone or both pins with a voltage
        // sensor before the first rising edge after EN, so CM is never
        // registered (Y1, Y2)
        for (int point = 0; point < 4; point++)
            for (int both = 0; both < 2; both++) begin
                if (both)
                    begin_case($sformatf("CM alone through reset, then both pins %0.1f us after EN, voltage sensor",
                                         releases[point] / 1000.0));
                else
                    begin_case($sformatf("CM alone through reset, then VM alone %0.1f us after EN, voltage sensor",
                                         releases[point] / 1000.0));
                setup(0, 1, NONE);
                offset = 29.6;
                after_edge(2_500.0);
                en = 1'b1;
                #(releases[point]);
                pins(1, both);
                #(1.0);
                source = VOLTAGE;
                finish_trim(29.6);
                cycles(3);
                expect_state("after the trim", both ? WORD_PARK : WORD_VOLT);
            end

        // VM, then CM, selected in PARK before any mode is registered, from
        // neither pin and from both (W3), nothing on the pins
        for (int delay = 4; delay <= 7; delay++) begin
            vm_then_cm_in_park($sformatf("VM for %0d half cycles, then CM, in PARK after a trim with neither pin",
                                         delay), 0, 12.7, delay);
            vm_then_cm_in_park($sformatf("CM falling, then CM alone %0d half cycles later, in PARK after a trim with both pins",
                                         delay), 1, 51.3, delay);
        end

        // a current source attached as CM rises in PARK, with no mode
        // registered since reset, and CM released again before S5 and S6
        // close: the pins decide, and the source floats until CURR, once
        // registered, parks the pins clamped
        begin_case("CM selected and released within two cycles in PARK after a trim with neither pin",
                   "R23", SOURCE_FLOATS);
        setup(0, 0, NONE);
        trim_into(0, 0, 8.2);
        after_edge(7_500.0);
        pins(0, 1);
        #(1.0);
        source = CURRENT;
        #(HALF * 3 + 1_250.0);
        pins(0, 0);
        cycles(6);
        expect_state("PARK, clamped", WORD_PARK_CLAMPED);
        source = NONE;

        begin_case("end");
        cycles(2);

        $display("cases = %0d", cases - 1);
        $display("checks = %0d", checks);
        $display("known_misses = %0d", known_misses);
        $display("failures = %0d", failures);
        $finish;
    end

    // runaway guard, in simulated time
    initial begin
        #(1.0e9);
        $display("FAIL: the bench did not finish within 1 s of simulated time");
        $fatal(1);
    end

endmodule
