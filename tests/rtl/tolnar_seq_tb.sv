// ------------------------------------------------------------------
// tolnar_seq_tb.sv  self-checking testbench of the sequencer
// ------------------------------------------------------------------
`timescale 1ns/1ps

module tolnar_seq_tb;

    localparam realtime QUARTER  = 125.0;   // TCK at 2 MHz
    localparam realtime SETTLE   = 1.0;
    localparam int      STEPS    = 8;
    localparam int      DWELL    = 8;
    localparam int      PERIODS  = 1 + DWELL;
    localparam int      SEQUENCE = STEPS * PERIODS;
    localparam int      REPORTED = 20;

    logic       tck       = 1'b0;
    logic       rst_n     = 1'b0;
    logic       tmode     = 1'b0;
    logic       nr_en_pin = 1'b0;
    logic [7:0] sel;
    logic       discharge;
    logic       nr_en;

    int failures = 0;
    int checks   = 0;

    tolnar_seq dut (
        .tck       (tck),
        .rst_n     (rst_n),
        .tmode     (tmode),
        .nr_en_pin (nr_en_pin),
        .sel       (sel),
        .discharge (discharge),
        .nr_en     (nr_en)
    );

    task automatic fail(input string what);
        failures++;
        if (failures <= REPORTED)
            $display("FAIL %t: %s (sel=%b discharge=%b nr_en=%b)",
                     $realtime, what, sel, discharge, nr_en);
    endtask

    // ------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------
    // Mux input and NR enable of each step, as the test-mode table gives
    // them, and the count of rising TCK edges since test mode was entered.
    int         table_input [STEPS] = '{0, 1, 2, 3, 3, 4, 5, 6};
    logic       table_nr    [STEPS] = '{1, 1, 1, 1, 0, 1, 1, 1};
    int         edges = 0;

    always @(posedge tck)
        if (rst_n === 1'b1 && tmode === 1'b1)
            edges++;

    always @(negedge rst_n or negedge tmode)
        edges = 0;

    function automatic int model_step();
        return edges == 0 ? -1 : ((edges - 1) / PERIODS) % STEPS;
    endfunction

    function automatic int model_phase();
        return edges == 0 ? -1 : (edges - 1) % PERIODS;
    endfunction

    task automatic check();
        logic [7:0] want_sel;
        logic       want_discharge;
        logic       want_nr;
        int         step;

        checks++;
        step = model_step();
        if (!(rst_n && tmode)) begin
            want_sel       = 8'd0;
            want_discharge = 1'b0;
            want_nr        = nr_en_pin;
        end else if (step < 0) begin
            want_sel       = 8'd0;
            want_discharge = 1'b0;
            want_nr        = table_nr[0];
        end else begin
            want_sel       = model_phase() == 0 ? 8'd0 : 8'd1 << table_input[step];
            want_discharge = model_phase() == 0 && tck;
            want_nr        = table_nr[step];
        end

        if (sel !== want_sel)
            fail($sformatf("sel, model %b", want_sel));
        if (discharge !== want_discharge)
            fail($sformatf("discharge, model %b", want_discharge));
        if (nr_en !== want_nr)
            fail($sformatf("nr_en, model %b", want_nr));
    endtask

    // ------------------------------------------------------------------
    // Rules
    // ------------------------------------------------------------------
    // The rules are judged 1 ps after any change, so that outputs updated
    // in the same instant are seen together rather than one at a time.
    always @(sel or discharge or nr_en or tmode or rst_n) begin
        #0.001;
        if (^{sel, discharge, nr_en} === 1'bx)
            fail("unknown output");
        if ($countones(sel) > 1)
            fail("two selects on");
        if (sel[7] !== 1'b0)
            fail("sel[7] asserted");
        if (|sel && discharge)
            fail("select on with the discharge");
        if (!(rst_n && tmode) && (|sel || discharge))
            fail("select or discharge on outside test mode");
    end

    // break before make
    realtime discharge_fall = 0.0;

    always @(negedge discharge)
        discharge_fall = $realtime;

    for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : make
        always @(posedge sel[bit_index]) begin
            realtime closed;
            closed = $realtime;
            #0.001;
            if (discharge !== 1'b0 || discharge_fall >= closed)
                fail($sformatf("sel[%0d] closed before the discharge released", bit_index));
        end
    end

    // Period lengths are judged from the outputs at each rising edge. A
    // run cut short by leaving test mode is not judged.
    logic [7:0] run_sel;
    int         run_length = 0;
    bit         run_known  = 1'b0;

    always @(negedge rst_n or negedge tmode)
        run_known = 1'b0;

    task automatic track_period();
        if (!(rst_n && tmode))
            return;
        if (run_known && sel === run_sel) begin
            run_length++;
            return;
        end
        if (run_known && run_sel == 8'd0 && run_length != 1)
            fail($sformatf("open run of %0d periods", run_length));
        if (run_known && run_sel != 8'd0 && run_length != DWELL)
            fail($sformatf("dwell of %0d periods", run_length));
        run_sel    = sel;
        run_length = 1;
        run_known  = 1'b1;
    endtask

    // ------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------
    // Each half period is checked at its middle. The tasks leave time at a
    // quarter point, where inputs are changed away from the TCK edges.
    task automatic rise();
        #QUARTER tck = 1'b1;
        #QUARTER check();
        track_period();
    endtask

    task automatic fall();
        #QUARTER tck = 1'b0;
        #QUARTER check();
    endtask

    task automatic cycle(input int count);
        repeat (count) begin
            rise();
            fall();
        end
    endtask

    task automatic stopped(input int quarters);
        repeat (quarters)
            #QUARTER check();
    endtask

    task automatic set_pin(input logic value);
        nr_en_pin = value;
        #SETTLE check();
    endtask

    task automatic set_tmode(input logic value);
        tmode = value;
        #SETTLE check();
    endtask

    task automatic set_rst_n(input logic value);
        rst_n = value;
        #SETTLE check();
    endtask

    // Runs from the low phase to the high phase of the given period.
    task automatic run_to(input int step, input int phase);
        for (int period = 0; period < 2 * SEQUENCE; period++) begin
            rise();
            if (model_step() == step && model_phase() == phase)
                return;
            fall();
        end
        fail($sformatf("step %0d phase %0d never reached", step, phase));
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // mission mode, in reset and out of it
        #QUARTER check();
        cycle(2);
        set_pin(1'b1);
        cycle(1);
        set_pin(1'b0);
        set_rst_n(1'b1);
        cycle(3);
        set_pin(1'b1);
        cycle(2);
        set_pin(1'b0);
        cycle(1);

        // two whole sequences, pin toggled in test mode
        set_tmode(1'b1);
        stopped(2);
        cycle(30);
        set_pin(1'b1);
        cycle(40);
        set_pin(1'b0);
        cycle(2 * SEQUENCE - 70 + 5);

        // test mode left mid-dwell with TCK running
        run_to(3, 5);
        fall();
        set_tmode(1'b0);
        cycle(3);
        set_pin(1'b1);
        cycle(2);
        set_pin(1'b0);
        set_tmode(1'b1);
        cycle(SEQUENCE + 12);

        // test mode left while discharging, TCK stopped high
        run_to(2, 0);
        set_tmode(1'b0);
        stopped(8);
        set_pin(1'b1);
        stopped(2);
        set_tmode(1'b1);
        stopped(4);
        fall();
        cycle(PERIODS + 3);

        // test mode left mid-dwell, TCK stopped low
        run_to(4, 6);
        fall();
        set_tmode(1'b0);
        stopped(8);
        set_pin(1'b0);
        stopped(2);
        set_pin(1'b1);
        set_tmode(1'b1);
        stopped(8);
        cycle(2 * PERIODS + 2);
        set_pin(1'b0);

        // reset mid-sequence with TCK running, pin toggled in reset
        run_to(5, 4);
        fall();
        set_rst_n(1'b0);
        cycle(2);
        set_pin(1'b1);
        cycle(2);
        set_pin(1'b0);
        set_rst_n(1'b1);
        cycle(SEQUENCE + 4);

        // reset while discharging, released with TCK high
        run_to(6, 0);
        set_rst_n(1'b0);
        stopped(2);
        set_rst_n(1'b1);
        stopped(2);
        fall();
        cycle(PERIODS + 2);

        // test mode entered with TCK high
        set_tmode(1'b0);
        cycle(2);
        rise();
        set_tmode(1'b1);
        fall();
        cycle(SEQUENCE + 3);

        // back to mission mode
        set_tmode(1'b0);
        set_pin(1'b1);
        cycle(2);
        set_pin(1'b0);
        cycle(1);

        $display("sequencer bench: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
