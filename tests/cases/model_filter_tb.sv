`timescale 1ps / 1fs

// Drives the model through one detector pulse pair (+case=pulse) or a preset from split filter nodes
// (+case=preset), and prints vctrl, vc1 and the pump's charge every 50 ps.
module model_filter_tb;
    logic ref_clock = 1'b0, fb_clock = 1'b0, pfd_en = 1'b0, preset_en = 1'b0;
    logic up, dn;
    real  vctrl, vc1;
    string test_case;

    spacp_model dut (
        .ref_clock, .fb_clock, .pfd_en,
        .bias_en(1'b1), .buf_en(1'b1), .preset_en,
        .up, .dn, .vctrl, .vc1
    );

    initial begin
        if (!$value$plusargs("case=%s", test_case)) $fatal(1, "model_filter_tb: +case is needed");
        #1000;
        if (test_case == "pulse") begin
            dut.set_filter(0.5, 0.5);
            pfd_en = 1'b1;
            #1000 ref_clock = 1'b1;
            #2000 fb_clock = 1'b1;
        end else if (test_case == "preset") begin
            dut.set_filter(0.2, 0.9);
            #1000 preset_en = 1'b1;
        end else
            $fatal(1, "model_filter_tb: no case %s", test_case);
    end

    initial begin
        #1000;
        for (int k = 0; k <= 800; k++) begin
            #50;
            dut.advance();
            $display("sample %0d %.12e %.12e %.12e", 1000 + 50 * (k + 1), vctrl, vc1, dut.q_pump);
        end
        $finish;
    end
endmodule
