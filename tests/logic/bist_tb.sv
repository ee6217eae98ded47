`timescale 1ns / 1ps

module bist_tb;

    localparam real RING_PERIOD = 0.3;
    localparam real LINE_SETTLE = 0.85;
    localparam real DOUT_DELAY  = 0.4;
    localparam int  CHECKS      = 32;
    localparam int  TIMEOUT     = 60 * 5;

    typedef enum {GOOD, WRONG_ONCE, STUCK_LOW, STUCK_HIGH, KEEPS_OLD} fault_t;

    int failures = 0;

    // ring clock and divide by four
    logic       ring = 1'b0;
    logic [1:0] divide = 2'd0;
    logic       clk_div;

    always #(RING_PERIOD / 2) ring = !ring;
    always @(posedge ring) divide <= divide + 2'd1;
    assign clk_div = divide[1];

    // logic under test
    logic rst_n = 1'b0;
    logic dout = 1'b0;
    logic arm, sign, bist_done, bist_pass, ring_mon;

    bist dut (
        .clk_div   (clk_div),
        .bist_rst_n(rst_n),
        .dout      (dout),
        .arm       (arm),
        .sign      (sign),
        .bist_done (bist_done),
        .bist_pass (bist_pass),
        .ring_mon  (ring_mon)
    );

    // the same core through its cosimulation wrapper, with behavioural boundary flops
    logic       arm_cosim, sign_cosim, dout_cosim;
    logic [4:0] cosim_out;

    bist_cosim cosim (.in({dout_cosim, rst_n, clk_div}), .out(cosim_out));

    always @(posedge clk_div or negedge rst_n)
        if (!rst_n) {arm_cosim, sign_cosim, dout_cosim} <= 3'b000;
        else        {arm_cosim, sign_cosim, dout_cosim} <= {cosim_out[0], cosim_out[1], dout};

    // burst gate
    // ARM is retimed on two falling ring edges. Its fall passes one reset and one
    // evaluation phase, and the latch clock then stays low.
    logic [1:0] arm_retimed = 2'b00;
    logic       latch_clk = 1'b0;
    logic       burst_pending = 1'b0;

    always @(negedge ring) begin
        arm_retimed   <= {arm_retimed[0], arm};
        latch_clk     <= arm_retimed[0];
        burst_pending <= arm_retimed[1] && !arm_retimed[0];
        if (arm_retimed[0] && !arm_retimed[1])
            decide(1'b0);
    end

    always @(posedge ring)
        if (burst_pending) begin
            latch_clk     <= 1'b1;
            burst_pending <= 1'b0;
            decide(1'b1);
        end

    // slicer and its faults
    fault_t fault = GOOD;
    int     wrong_at = -1;
    int     evaluations = 0;
    logic   line_sign;
    logic   decision = 1'b0;
    logic   last_sign = 1'b0;

    assign #(LINE_SETTLE) line_sign = sign;

    task automatic decide(input logic burst);
        logic next;
        next = line_sign;
        case (fault)
            STUCK_LOW:  next = 1'b0;
            STUCK_HIGH: next = 1'b1;
            KEEPS_OLD:  if (line_sign != last_sign) next = decision;
            WRONG_ONCE: if (burst && evaluations == wrong_at) next = !line_sign;
            default: ;
        endcase
        last_sign = line_sign;
        decision  = next;
        dout <= #(DOUT_DELAY) next;
        if (burst) evaluations++;
    endtask

    // ARM and SIGN order, seen one CLK_DIV cycle at a time
    logic arm_before = 1'b0;
    logic sign_before = 1'b0;
    int   arm_high_edges = 0;
    int   arm_low_edges = 0;
    int   arm_falls = 0;
    logic first_rise = 1'b1;
    int   order_errors = 0;

    always @(negedge clk_div) begin
        if (rst_n) begin
            if (sign != sign_before && !(arm_before && arm && arm_high_edges == 0))
                order_errors++;
            if (arm && !arm_before) begin
                if (!first_rise && arm_low_edges != 1) order_errors++;
                first_rise = 1'b0;
                arm_high_edges = 0;
            end else if (arm) begin
                arm_high_edges++;
            end
            if (!arm && arm_before) begin
                if (arm_high_edges != 2) order_errors++;
                arm_falls++;
                arm_low_edges = 0;
            end else if (!arm) begin
                arm_low_edges++;
            end
        end
        arm_before  = arm;
        sign_before = sign;
    end

    // wrapper against the top module
    int cosim_errors = 0;

    always @(negedge clk_div)
        if ({ring_mon, bist_pass, bist_done, sign, arm} !==
            {cosim_out[4:2], sign_cosim, arm_cosim})
            cosim_errors++;

    // RING_MON, 32 CLK_DIV cycles a half period
    int   monitor_edges = 0;
    logic monitor_before = 1'b0;
    int   monitor_errors = 0;
    int   monitor_halves = 0;

    // the first half period after reset also holds the synchroniser's two edges
    always @(posedge clk_div) begin
        #0.01;
        if (!rst_n) begin
            monitor_edges  = 0;
            monitor_halves = 0;
        end else begin
            monitor_edges++;
            if (ring_mon != monitor_before) begin
                if (monitor_halves > 0 && monitor_edges != 32) monitor_errors++;
                monitor_halves++;
                monitor_edges = 0;
            end
        end
        monitor_before = ring_mon;
    end

    // checks
    task automatic expect_true(input logic condition, input string what);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    task automatic enter_reset(input real offset);
        #(offset) rst_n = 1'b0;
        repeat (3) @(posedge clk_div);
        #0.1;
        expect_true(arm === 1'b0 && sign === 1'b0, "ARM and SIGN low in reset");
        expect_true(bist_done === 1'b0 && bist_pass === 1'b0, "flags low in reset");
        expect_true(ring_mon === 1'b0, "RING_MON low in reset");
    endtask

    task automatic leave_reset(input real offset);
        @(posedge clk_div);
        #(offset) rst_n = 1'b1;
        evaluations  = 0;
        arm_falls    = 0;
        first_rise   = 1'b1;
        order_errors = 0;
    endtask

    task automatic wait_done(output int cycles);
        cycles = 0;
        while (bist_done !== 1'b1 && cycles < TIMEOUT) begin
            @(posedge clk_div);
            #0.1;
            cycles++;
        end
    endtask

    // 32 checks, flags static after BIST_DONE, order and wrapper clean
    task automatic run_case(input string name, input fault_t case_fault, input int case_wrong_at,
                            input logic expect_pass);
        int   cycles;
        int   falls;
        logic pass;
        fault    = case_fault;
        wrong_at = case_wrong_at;
        cosim_errors = 0;
        enter_reset(0.37);
        leave_reset(0.23);
        wait_done(cycles);
        falls = arm_falls;
        pass  = bist_pass;
        expect_true(bist_done === 1'b1, {name, ": BIST_DONE rises"});
        expect_true(falls == CHECKS, {name, ": 32 decisions before BIST_DONE"});
        expect_true(pass === expect_pass, {name, expect_pass ? ": BIST_PASS high" : ": BIST_PASS low"});
        repeat (5 * 5) begin
            @(posedge clk_div);
            #0.1;
            expect_true(bist_done === 1'b1 && bist_pass === pass, {name, ": flags static"});
        end
        expect_true(order_errors == 0, {name, ": ARM and SIGN order"});
        expect_true(evaluations == arm_falls, {name, ": one evaluation per ARM fall"});
        expect_true(cosim_errors == 0, {name, ": bist_cosim matches bist"});
    endtask

    logic [CHECKS-1:0] signs_reference;
    logic [CHECKS-1:0] signs_restart;
    int   sign_index = 0;

    always @(negedge arm)
        if (rst_n && sign_index < CHECKS) begin
            signs_restart[sign_index] = sign;
            sign_index++;
        end

    initial begin : cases
        sign_index = 0;
        run_case("good slicer", GOOD, -1, 1'b1);
        signs_reference = signs_restart;
        expect_true(monitor_halves >= 4 && monitor_errors == 0, "RING_MON is CLK_DIV / 64");

        run_case("wrong first decision", WRONG_ONCE, 0, 1'b0);
        run_case("wrong last decision", WRONG_ONCE, CHECKS - 1, 1'b0);
        run_case("wrong middle decision", WRONG_ONCE, 17, 1'b0);
        run_case("DOUT stuck low", STUCK_LOW, -1, 1'b0);
        run_case("DOUT stuck high", STUCK_HIGH, -1, 1'b0);
        run_case("old decision kept on a sign change", KEEPS_OLD, -1, 1'b0);

        // reset in mid-run, after a wrong decision, then a good run from the start
        fault    = WRONG_ONCE;
        wrong_at = 2;
        enter_reset(0.11);
        leave_reset(0.52);
        while (arm_falls < 15) @(posedge clk_div);
        enter_reset(0.71);
        sign_index = 0;
        run_case("run after a reset in mid-run", GOOD, -1, 1'b1);
        expect_true(signs_restart === signs_reference, "sign sequence restarts after a reset in mid-run");

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #100000;
        $fatal(1, "bist_tb did not finish");
    end

endmodule
