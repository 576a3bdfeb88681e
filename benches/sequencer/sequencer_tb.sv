// Self-checking testbench of the sequencer around the real-number model

`timescale 1ns / 1fs

module sequencer_tb;

    localparam real CLK_DELAY_NS   = 0.5;
    localparam real TOLERANCE_NS   = 0.001;
    localparam real SETUP_NS       = 5.0;
    localparam real WAKE_LIMIT_NS  = 10000.0;
    localparam real CASE_LIMIT_NS  = 40000.0;
    localparam real RUN_LIMIT_NS   = 2.0e6;
    localparam real OFF_SETTLE_NS  = 500.0;
    localparam real OFF_VREG_V     = 0.01;
    localparam real OFF_CURRENT_UA = 1.0;

    // CLK_RAW rising edges from EN to READY: two synchroniser stages, one hold stage
    // before the count may advance, then 63 Gray steps to COUNT_DONE
    localparam int WAKE_EDGES = 66;

    // EN falling to READY falling, and READY falling to ANALOG_EN falling
    localparam int CLOSE_EDGES = 2;
    localparam int HOLD_EDGES  = 2;

    logic en;
    logic rst_n;
    wire  clk;
    wire  ready;
    wire  clk_raw;
    wire  analog_en;
    wire  gate_en;
    real  vreg;
    real  vctrl;
    real  supply_current_ua;

    rawtick_model #(
        .CLK_DELAY_NS(CLK_DELAY_NS)
    ) dut (
        .en(en),
        .rst_n(rst_n),
        .clk(clk),
        .ready(ready),
        .clk_raw(clk_raw),
        .analog_en(analog_en),
        .gate_en(gate_en),
        .vreg(vreg),
        .vctrl(vctrl),
        .supply_current_ua(supply_current_ua)
    );

    // Verdicts
    int    failures = 0;
    int    checks = 0;
    string case_name = "power-up";

    task check(input string what, input bit passed, input string detail = "");
        checks++;
        if (!passed) begin
            failures++;
            if (detail == "")
                $display("FAIL %s: %s, at %t", case_name, what, $realtime);
            else
                $display("FAIL %s: %s (%s), at %t", case_name, what, detail, $realtime);
        end
    endtask

    task check_count(input string what, input int got, input int expected);
        check(what, got == expected, $sformatf("got %0d, expected %0d", got, expected));
    endtask

    function bit close_to(input real a, input real b);
        return a - b <= TOLERANCE_NS && b - a <= TOLERANCE_NS;
    endfunction

    // Edge and event log
    bit  armed = 0;
    int  raw_edges = 0;
    real raw_rise_time = 0.0;
    real raw_fall_time = 0.0;
    real raw_high_ns = 0.0;
    real raw_high_before_ns = 0.0;
    bit  raw_gated = 0;
    int  clk_rises = 0;
    real clk_rise_time = 0.0;
    real clk_fall_time = 0.0;
    real clk_high_ns = 0.0;
    int  ready_rises = 0;
    int  ready_rise_edge = 0;
    int  ready_fall_edge = 0;
    real ready_rise_time = 0.0;
    real ready_fall_time = 0.0;
    real gate_rise_time = 0.0;
    real gate_fall_time = 0.0;
    int  analog_falls = 0;
    int  analog_fall_edge = 0;
    real analog_fall_time = 0.0;
    int  clamp_falls = 0;

    // Monitor findings
    int cut_pulses = 0;
    int stray_pulses = 0;
    int gated_edges = 0;
    int unknown_clk = 0;
    int gate_moves = 0;
    int clamp_moves = 0;
    int ready_gate_split = 0;

    // The sequencer's flops update in the NBA region, so READY read here is its value
    // before the edge, which is what the gate latch holds through the high phase
    always @(posedge clk_raw) begin
        raw_edges++;
        raw_rise_time = $realtime;
        raw_gated = ready === 1'b1;
        if (armed && raw_gated) gated_edges++;
    end

    always @(negedge clk_raw) begin
        raw_fall_time = $realtime;
        raw_high_before_ns = raw_high_ns;
        raw_high_ns = raw_fall_time - raw_rise_time;
    end

    // CLK is CLK_RAW shifted by the gate's delay, pulse for pulse
    always @(clk) begin
        if (armed) begin
            if (clk === 1'b1) begin
                clk_rises++;
                clk_rise_time = $realtime;
                if (clk_raw !== 1'b1 || !raw_gated || !close_to(raw_rise_time + CLK_DELAY_NS, $realtime))
                    stray_pulses++;
            end else if (clk === 1'b0) begin
                clk_fall_time = $realtime;
                clk_high_ns = clk_fall_time - clk_rise_time;
                if (!close_to(raw_fall_time + CLK_DELAY_NS, $realtime) || !close_to(clk_high_ns, raw_high_ns))
                    cut_pulses++;
            end else begin
                unknown_clk++;
            end
        end
    end

    // Gate and clamp latches of the model
    always @(dut.analog.gate_open)
        if (armed && clk_raw !== 1'b0) gate_moves++;

    always @(dut.analog.enl) begin
        if (armed && clk_raw !== 1'b0) clamp_moves++;
        if (dut.analog.enl === 1'b0) clamp_falls++;
    end

    always @(ready or gate_en) begin
        #(TOLERANCE_NS);
        if (armed && ready !== gate_en) ready_gate_split++;
    end

    always @(posedge ready) begin
        ready_rises++;
        ready_rise_edge = raw_edges;
        ready_rise_time = $realtime;
    end

    always @(negedge ready) begin
        ready_fall_edge = raw_edges;
        ready_fall_time = $realtime;
    end

    always @(posedge gate_en) gate_rise_time = $realtime;
    always @(negedge gate_en) gate_fall_time = $realtime;

    always @(negedge analog_en) begin
        analog_falls++;
        analog_fall_edge = raw_edges;
        analog_fall_time = $realtime;
    end

    // Marks taken by the cases
    int mark_edges;
    int mark_clk;
    int start_analog_falls;
    int start_clamp_falls;
    int start_ready_rises;
    real mark_time;
    real rest_wake_ns = 0.0;

    task mark();
        mark_edges = raw_edges;
        mark_clk = clk_rises;
        mark_time = $realtime;
    endtask

    // Input changes land 5 ns into a CLK_RAW low phase or a CLK high pulse
    task low_phase();
        @(negedge clk_raw);
        #(SETUP_NS);
    endtask

    task clk_high();
        @(posedge clk);
        #(SETUP_NS);
    endtask

    task bring_up();
        en = 1'b1;
        wait (ready === 1'b1);
        repeat (10) @(posedge clk);
    endtask

    task expect_off();
        int edges;
        #(OFF_SETTLE_NS);
        edges = raw_edges;
        #(OFF_SETTLE_NS);
        check("CLK_RAW and CLK stop low", clk_raw === 1'b0 && clk === 1'b0 && raw_edges == edges);
        check("analog off: VREG at VSS and the off current",
              vreg < OFF_VREG_V && supply_current_ua < OFF_CURRENT_UA,
              $sformatf("VREG %.3f V, %.2f uA", vreg, supply_current_ua));
    endtask

    // Cases
    task case_wake();
        mark();
        en = 1'b1;
        #(TOLERANCE_NS);
        check("ANALOG_EN follows EN with no clock", analog_en === 1'b1 && raw_edges == mark_edges);
        check("READY and GATE_EN low at EN", ready === 1'b0 && gate_en === 1'b0);

        wait (ready === 1'b1);
        #(TOLERANCE_NS);
        rest_wake_ns = ready_rise_time - mark_time;
        check("READY within the 10 us wake limit", rest_wake_ns <= WAKE_LIMIT_NS, $sformatf("%.1f ns", rest_wake_ns));
        check_count("READY on the 66th CLK_RAW edge after EN", ready_rise_edge - mark_edges, WAKE_EDGES);
        check("GATE_EN rises with READY", gate_en === 1'b1 && gate_rise_time == ready_rise_time);
        check_count("no CLK pulse before READY", clk_rises - mark_clk, 0);

        @(posedge clk);
        check_count("first CLK from the first CLK_RAW edge after READY", raw_edges - ready_rise_edge, 1);
        repeat (19) @(posedge clk);
        check_count("20 CLK pulses from 20 CLK_RAW edges", raw_edges - ready_rise_edge, 20);
    endtask

    task case_disable();
        bring_up();
        low_phase();
        mark();
        en = 1'b0;

        wait (ready === 1'b0);
        #(TOLERANCE_NS);
        check_count("READY falls on the 2nd CLK_RAW edge after EN", ready_fall_edge - mark_edges, CLOSE_EDGES);
        check("GATE_EN falls with READY", gate_en === 1'b0 && gate_fall_time == ready_fall_time);
        mark_clk = clk_rises;

        wait (analog_en === 1'b0);
        check_count("ANALOG_EN falls 2 CLK_RAW edges after READY", analog_fall_edge - ready_fall_edge, HOLD_EDGES);
        check_count("one CLK pulse after READY falls, the one in flight", clk_rises - mark_clk, 1);
        check("CLK low before ANALOG_EN falls", clk === 1'b0 && clk_fall_time < analog_fall_time);
        expect_off();
    endtask

    task case_count_dip_one();
        mark();
        en = 1'b1;
        wait (raw_edges == mark_edges + 30);
        low_phase();
        en = 1'b0;
        low_phase();
        en = 1'b1;

        // One low sample keeps the count but holds it for three edges, while the sample
        // passes the synchroniser and the hold stage
        wait (ready === 1'b1);
        check_count("one low EN sample in the count delays READY three edges",
                    ready_rise_edge - mark_edges, WAKE_EDGES + 3);
        check_count("ANALOG_EN stays high through the dip", analog_falls - start_analog_falls, 0);
    endtask

    task case_count_dip_two();
        mark();
        en = 1'b1;
        wait (raw_edges == mark_edges + 30);
        low_phase();
        en = 1'b0;
        low_phase();
        low_phase();
        en = 1'b1;
        mark();

        wait (ready === 1'b1);
        check_count("two low EN samples restart the count", ready_rise_edge - mark_edges, WAKE_EDGES);
        check_count("READY rises once", ready_rises - start_ready_rises, 1);
        check_count("ANALOG_EN stays high through the dip", analog_falls - start_analog_falls, 0);
    endtask

    task case_wake_glitch();
        mark();
        en = 1'b1;
        #(1000.0);
        en = 1'b0;
        #(TOLERANCE_NS);
        check("ANALOG_EN follows EN down before the ring starts", analog_en === 1'b0 && raw_edges == mark_edges);
        #(100.0);
        check("VREG collapses", vreg < OFF_VREG_V, $sformatf("VREG %.3f V", vreg));
        en = 1'b1;
        mark();

        wait (ready === 1'b1);
        check_count("READY 66 CLK_RAW edges after EN returns", ready_rise_edge - mark_edges, WAKE_EDGES);
        check("the wake restarts in full from EN's return",
              ready_rise_time - mark_time > rest_wake_ns - 1.0 && ready_rise_time - mark_time < rest_wake_ns + 1.0,
              $sformatf("%.1f ns against %.1f ns from rest", ready_rise_time - mark_time, rest_wake_ns));
    endtask

    task case_close_dip_one();
        bring_up();
        low_phase();
        mark();
        en = 1'b0;
        low_phase();
        en = 1'b1;
        wait (raw_edges == mark_edges + 10);
        #(1.0);

        // The count is kept, and the edge after READY's one low cycle is held back
        check_count("READY falls on the 2nd CLK_RAW edge after EN", ready_fall_edge - mark_edges, CLOSE_EDGES);
        check_count("READY back on the next edge, count kept", ready_rise_edge - ready_fall_edge, 1);
        check_count("ANALOG_EN stays high", analog_falls - start_analog_falls, 0);
        check_count("CLK skips one of ten CLK_RAW edges", clk_rises - mark_clk, 9);
    endtask

    task case_close_dip_two();
        bring_up();
        low_phase();
        en = 1'b0;
        low_phase();
        low_phase();
        en = 1'b1;
        mark();

        wait (ready === 1'b1);
        check_count("two low EN samples in the closing restart the count", ready_rise_edge - mark_edges, WAKE_EDGES);
        check_count("ANALOG_EN stays high", analog_falls - start_analog_falls, 0);
    endtask

    task case_close_late();
        bring_up();
        low_phase();
        en = 1'b0;
        repeat (3) low_phase();
        en = 1'b1;
        mark();

        // EN returns in the last low phase before ANALOG_EN would fall
        wait (ready === 1'b1);
        check_count("READY 66 CLK_RAW edges after EN returns", ready_rise_edge - mark_edges, WAKE_EDGES);
        check_count("ANALOG_EN stays high", analog_falls - start_analog_falls, 0);
        check_count("the ring never stops", clamp_falls - start_clamp_falls, 0);
    endtask

    task case_close_after_analog_en();
        bring_up();
        low_phase();
        mark();
        en = 1'b0;

        // EN returns in the high phase in which ANALOG_EN fell, before the clamp opens
        wait (analog_en === 1'b0);
        check_count("ANALOG_EN falls 2 CLK_RAW edges after READY", analog_fall_edge - ready_fall_edge, HOLD_EDGES);
        #(2.0);
        en = 1'b1;
        #(TOLERANCE_NS);
        check("ANALOG_EN back in the same high phase", analog_en === 1'b1 && clk_raw === 1'b1);
        mark();

        wait (ready === 1'b1);
        check_count("READY 66 CLK_RAW edges after EN returns", ready_rise_edge - mark_edges, WAKE_EDGES);
        check_count("the ring never stops", clamp_falls - start_clamp_falls, 0);
    endtask

    task case_reset_wake();
        en = 1'b1;
        #(1000.0);
        rst_n = 1'b0;
        #(TOLERANCE_NS);
        check("reset in the wake: READY and GATE_EN low, ANALOG_EN held by EN",
              ready === 1'b0 && gate_en === 1'b0 && analog_en === 1'b1);
        #(200.0);
        rst_n = 1'b1;
        mark();

        wait (ready === 1'b1);
        check_count("READY 66 CLK_RAW edges after reset", ready_rise_edge - mark_edges, WAKE_EDGES);
        check_count("ANALOG_EN held through the reset", analog_falls - start_analog_falls, 0);
    endtask

    task case_reset_count();
        mark();
        en = 1'b1;
        wait (raw_edges == mark_edges + 30);
        #(SETUP_NS);
        rst_n = 1'b0;
        #(TOLERANCE_NS);
        check("reset in the count: READY and GATE_EN low, ANALOG_EN held by EN",
              ready === 1'b0 && gate_en === 1'b0 && analog_en === 1'b1);
        low_phase();
        low_phase();
        rst_n = 1'b1;
        mark();

        wait (ready === 1'b1);
        check_count("READY 66 CLK_RAW edges after reset", ready_rise_edge - mark_edges, WAKE_EDGES);
        check_count("ANALOG_EN held through the reset", analog_falls - start_analog_falls, 0);
    endtask

    task case_reset_running();
        bring_up();
        clk_high();
        mark();
        rst_n = 1'b0;
        #(TOLERANCE_NS);
        check("reset while running: READY and GATE_EN low at once, ANALOG_EN held by EN",
              ready === 1'b0 && gate_en === 1'b0 && analog_en === 1'b1);

        @(negedge clk);
        check("the CLK pulse in flight completes", close_to(clk_high_ns, raw_high_ns),
              $sformatf("%.3f ns of %.3f ns", clk_high_ns, raw_high_ns));
        low_phase();
        low_phase();
        check_count("no CLK pulse while reset is held", clk_rises - mark_clk, 0);
        rst_n = 1'b1;
        mark();

        wait (ready === 1'b1);
        check_count("READY 66 CLK_RAW edges after reset", ready_rise_edge - mark_edges, WAKE_EDGES);
    endtask

    task case_reset_closing();
        bring_up();
        low_phase();
        en = 1'b0;

        // Reset in the high phase of the edge that drops READY, with that CLK pulse in flight
        wait (ready === 1'b0);
        #(SETUP_NS);
        mark();
        rst_n = 1'b0;
        #(TOLERANCE_NS);
        check("reset while closing: every output low at once",
              ready === 1'b0 && gate_en === 1'b0 && analog_en === 1'b0 && clk === 1'b1);

        @(negedge clk);
        check("the CLK pulse in flight completes",
              close_to(clk_high_ns, raw_high_ns) && raw_high_ns > 0.95 * raw_high_before_ns,
              $sformatf("%.3f ns of %.3f ns, the pulse before %.3f ns", clk_high_ns, raw_high_ns, raw_high_before_ns));
        expect_off();
        check_count("no CLK_RAW edge after the reset", raw_edges - mark_edges, 0);
        rst_n = 1'b1;
    endtask

    task case_en_and_reset();
        bring_up();
        clk_high();
        mark();
        en = 1'b0;
        rst_n = 1'b0;
        #(TOLERANCE_NS);
        check("EN and RST_N together: every output low at once",
              ready === 1'b0 && gate_en === 1'b0 && analog_en === 1'b0);

        @(negedge clk);
        check("the CLK pulse in flight completes",
              close_to(clk_high_ns, raw_high_ns) && raw_high_ns > 0.95 * raw_high_before_ns,
              $sformatf("%.3f ns of %.3f ns, the pulse before %.3f ns", clk_high_ns, raw_high_ns, raw_high_before_ns));
        expect_off();
        check_count("no CLK_RAW edge after EN and RST_N fall", raw_edges - mark_edges, 0);
        rst_n = 1'b1;
        #(OFF_SETTLE_NS);
        check("outputs stay low after the reset ends",
              ready === 1'b0 && gate_en === 1'b0 && analog_en === 1'b0 && clk === 1'b0 && clk_raw === 1'b0);
    endtask

    localparam int CASES = 14;

    task run_case(input int index);
        case (index)
            0:  begin case_name = "wake";                  case_wake();                 end
            1:  begin case_name = "disable";               case_disable();              end
            2:  begin case_name = "count dip, one sample";  case_count_dip_one();        end
            3:  begin case_name = "count dip, two samples"; case_count_dip_two();        end
            4:  begin case_name = "EN low in the wake";    case_wake_glitch();          end
            5:  begin case_name = "closing dip, one sample"; case_close_dip_one();      end
            6:  begin case_name = "closing dip, two samples"; case_close_dip_two();     end
            7:  begin case_name = "closing, late return";  case_close_late();           end
            8:  begin case_name = "closing, return after ANALOG_EN"; case_close_after_analog_en(); end
            9:  begin case_name = "reset in the wake";     case_reset_wake();           end
            10: begin case_name = "reset in the count";    case_reset_count();          end
            11: begin case_name = "reset while running";   case_reset_running();        end
            12: begin case_name = "reset while closing";   case_reset_closing();        end
            13: begin case_name = "EN and reset together"; case_en_and_reset();         end
        endcase
    endtask

    // Every case starts from rest and ends with EN low and a reset
    task rest();
        en = 1'b0;
        #(3.0);
        rst_n = 1'b0;
        #(100.0);
        rst_n = 1'b1;
        #(2000.0);
    endtask

    int seen_cut;
    int seen_stray;
    int seen_ungated;
    int seen_gate_moves;
    int seen_clamp_moves;
    int seen_split;
    int seen_unknown;
    bit case_done;

    function void snapshot();
        seen_cut = cut_pulses;
        seen_stray = stray_pulses;
        seen_ungated = clk_rises - gated_edges;
        seen_gate_moves = gate_moves;
        seen_clamp_moves = clamp_moves;
        seen_split = ready_gate_split;
        seen_unknown = unknown_clk;
        start_analog_falls = analog_falls;
        start_clamp_falls = clamp_falls;
        start_ready_rises = ready_rises;
    endfunction

    task monitor_checks();
        check_count("CLK pulses as long as their CLK_RAW pulses", cut_pulses - seen_cut, 0);
        check_count("CLK only from CLK_RAW edges gated by READY", stray_pulses - seen_stray, 0);
        check_count("every gated CLK_RAW edge reaches CLK", clk_rises - gated_edges - seen_ungated, 0);
        check_count("gate latch moves only in a CLK_RAW low phase", gate_moves - seen_gate_moves, 0);
        check_count("shifter clamp moves only in a CLK_RAW low phase", clamp_moves - seen_clamp_moves, 0);
        check_count("READY and GATE_EN equal", ready_gate_split - seen_split, 0);
        check_count("CLK never unknown", unknown_clk - seen_unknown, 0);
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 12);
        en = 1'b0;
        rst_n = 1'b1;
        #(10.0);
        rst_n = 1'b0;
        #(100.0);
        rst_n = 1'b1;
        #(100.0);
        check("outputs at rest after the first reset",
              ready === 1'b0 && gate_en === 1'b0 && analog_en === 1'b0 && clk === 1'b0 && clk_raw === 1'b0);
        armed = 1;

        for (int i = 0; i < CASES; i++) begin
            snapshot();
            case_done = 0;
            fork
                begin
                    run_case(i);
                    case_done = 1;
                end
                #(CASE_LIMIT_NS);
            join_any
            disable fork;
            if (!case_done) check("case ends in time", 0);
            rest();
            monitor_checks();
        end

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish(0);
    end

    initial begin
        #(RUN_LIMIT_NS);
        $fatal(1, "sequencer_tb: no end after %t", $realtime);
    end

endmodule
