// Self-checking testbench of the sequencer against the Python reference, with a reset test.
`timescale 1ps / 1ps

module ldo_seq_tb;

    localparam longint HALF_PERIOD_PS = 62500;  // 8 MHz
    localparam int     REPORTED       = 10;     // mismatches printed in full

    logic       clk = 1'b0;
    logic       en;
    logic       rst_n;
    logic [6:0] outputs;
    logic       reset_en;
    logic       reset_rst_n;
    logic [6:0] reset_outputs;

    int failures = 0;
    int checks   = 0;
    bit bad_input = 1'b0;

    always #HALF_PERIOD_PS clk = ~clk;

    // Both instances list their outputs in the order of the expected file's columns.
    ldo_seq dut (
        .CLK(clk), .EN(en), .RST_N(rst_n),
        .set_bias(outputs[6]), .reset_bias(outputs[5]), .set_ss(outputs[4]),
        .reset_ss(outputs[3]), .set_ncg(outputs[2]), .reset_ncg(outputs[1]), .pg(outputs[0])
    );

    ldo_seq reset_dut (
        .CLK(clk), .EN(reset_en), .RST_N(reset_rst_n),
        .set_bias(reset_outputs[6]), .reset_bias(reset_outputs[5]), .set_ss(reset_outputs[4]),
        .reset_ss(reset_outputs[3]), .set_ncg(reset_outputs[2]), .reset_ncg(reset_outputs[1]),
        .pg(reset_outputs[0])
    );

    function automatic string output_name(int column);
        case (column)
            0:       return "set_bias";
            1:       return "reset_bias";
            2:       return "set_ss";
            3:       return "reset_ss";
            4:       return "set_ncg";
            5:       return "reset_ncg";
            default: return "pg";
        endcase
    endfunction

    // INPUT FILES
    function automatic bit is_bit(integer value);
        return !$isunknown(value) && (value == 0 || value == 1);
    endfunction

    task automatic refuse(string path, string reason);
        $display("error: %s: %s", path, reason);
        bad_input = 1'b1;
        failures++;
    endtask

    task automatic open_file(string name, output int fd, output string path);
        if (!$value$plusargs({name, "=%s"}, path)) begin
            refuse(name, "no +<file>= argument");
            fd = 0;
            return;
        end
        fd = $fopen(path, "r");
        if (fd == 0) refuse(path, "cannot be opened");
    endtask

    // The next data line, skipping comments. At the closing line "end N" or at the
    // end of the file found is 0, and declared holds N, or -1 without that line.
    task automatic next_row(int fd, output bit found, output string line, output int declared);
        bit ended = 1'b0;
        found    = 1'b0;
        declared = -1;
        while (!found && !ended && $fgets(line, fd)) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            if ($sscanf(line, "end %d", declared) == 1) ended = 1'b1;
            else found = 1'b1;
        end
    endtask

    task automatic close_file(int fd, string path, int rows, int declared);
        $fclose(fd);
        if (declared != rows) refuse(path, "truncated");
    endtask

    // STIMULUS
    // A 1 in the fourth column marks a release of RST_N that en_meta misses. The
    // testbench holds en_meta in reset through the next edge, as a flip-flop whose
    // recovery time is not met would stay, while every other one leaves reset.
    bit en_meta_late = 1'b0;

    task automatic drive();
        int fd, code, rows, declared;
        logic signed [63:0] at;
        integer en_value, rst_n_value, late_value;
        string path, line;
        bit found;

        open_file("stimulus", fd, path);
        if (fd == 0) return;
        rows = 0;
        forever begin
            next_row(fd, found, line, declared);
            if (!found) break;
            code = $sscanf(line, "%d %d %d %d", at, en_value, rst_n_value, late_value);
            if (code != 4 || $isunknown(at) || at < 0 || at < $time
                    || !is_bit(en_value) || !is_bit(rst_n_value) || !is_bit(late_value)) begin
                refuse(path, {"bad line: ", line});
                break;
            end
            if (late_value == 1 && !(rst_n === 1'b0 && rst_n_value == 1)) begin
                refuse(path, {"a late release does not raise RST_N: ", line});
                break;
            end
            #(at - $time);
            en    = en_value[0];
            rst_n = rst_n_value[0];
            if (late_value == 1) begin
                force dut.en_meta = 1'b0;
                en_meta_late = 1'b1;
            end
            rows++;
        end
        close_file(fd, path, rows, declared);
    endtask

    // A released variable keeps the forced value until its next assignment.
    always @(posedge clk) begin
        if (en_meta_late) begin
            #1 release dut.en_meta;
            en_meta_late = 1'b0;
        end
    end

    // LATCH RESETS WITH EN HIGH
    // A latch reset follows an EN low sampled two edges before it, so none may be
    // high after an edge at which EN has been sampled high three times running.
    bit         comparing = 1'b0;
    logic [2:0] en_at_edges = 3'b000;
    int         resets_with_en = 0;

    always @(posedge clk) begin
        en_at_edges = {en_at_edges[1:0], en === 1'b1};
        #1;
        if (comparing) begin
            checks++;
            if (&en_at_edges && {outputs[5], outputs[3], outputs[1]} !== 3'b000) begin
                failures++;
                resets_with_en++;
                if (resets_with_en <= REPORTED)
                    $display("latch reset at %0d ps with EN high at three edges: reset_bias %b, reset_ss %b, reset_ncg %b",
                             $time, outputs[5], outputs[3], outputs[1]);
            end
        end
    end

    // COMPARISON WITH THE REFERENCE
    task automatic compare();
        int fd, code, rows, declared, column;
        logic signed [63:0] at;
        integer value [7];
        string path, line;
        bit row_ok, found;

        open_file("expected", fd, path);
        if (fd == 0) return;
        comparing = 1'b1;
        rows = 0;
        forever begin
            next_row(fd, found, line, declared);
            if (!found) break;
            code = $sscanf(line, "%d %d %d %d %d %d %d %d", at,
                           value[0], value[1], value[2], value[3], value[4], value[5], value[6]);
            row_ok = code == 8 && !$isunknown(at) && at > 0 && at > $time;
            foreach (value[column]) row_ok &= is_bit(value[column]);
            if (!row_ok) begin
                refuse(path, {"bad line: ", line});
                break;
            end
            #(at - $time);
            rows++;
            for (column = 0; column < 7; column++) begin
                checks++;
                if (outputs[6 - column] !== value[column][0]) begin
                    failures++;
                    if (failures <= REPORTED)
                        $display("mismatch at %0d ps: %s is %b, expected %0d (EN %b, RST_N %b)",
                                 at, output_name(column), outputs[6 - column], value[column], en, rst_n);
                end
            end
        end
        comparing = 1'b0;
        close_file(fd, path, rows, declared);
    endtask

    // RESET TEST
    // EN and RST_N start unknown. Once RST_N falls, every output must be known at
    // once and at both samples of every cycle after, also while EN is still unknown.
    bit reset_done = 1'b0;

    task automatic expect_known(string when);
        checks++;
        if ($isunknown(reset_outputs)) begin
            failures++;
            $display("unknown output %b %s at %0d ps", reset_outputs, when, $time);
        end
    endtask

    task automatic reset_watch();
        wait (reset_rst_n === 1'b0);
        while (!reset_done) begin
            @(posedge clk) #1 expect_known("after an edge");
            #(2 * HALF_PERIOD_PS - 3) expect_known("before an edge");
        end
    endtask

    task automatic reset_test();
        reset_en    = 1'bx;
        reset_rst_n = 1'bx;
        repeat (3) @(posedge clk);
        #20000 reset_rst_n = 1'b0;
        #1 expect_known("as RST_N falls");
        repeat (4) @(posedge clk);
        #30000 reset_en = 1'b1;
        repeat (2) @(posedge clk);
        #30000 reset_rst_n = 1'b1;
        repeat (45) @(posedge clk);
        #30000 reset_en = 1'b0;
        repeat (8) @(posedge clk);
        #30000 reset_rst_n = 1'b0;
        #1 expect_known("as RST_N falls in power-down");
        repeat (3) @(posedge clk);
        reset_done = 1'b1;
    endtask

    initial begin
        fork
            drive();
            compare();
            reset_test();
            reset_watch();
        join
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        if (bad_input) $fatal(1, "the testbench could not read its inputs");
        $finish(0);
    end

endmodule
