`timescale 1ps / 1fs

// The model at a fixed phase error from both filter nodes set to one vctrl, timed like the core runs.
module model_tb;
    localparam real fref = 156.25e6;
    localparam real period = 1e12 / fref;
    localparam real first_edge = 2000.0;
    localparam real sample_step = 2.0;

    real  phase, vctrl_start, window_start, run_end;
    int   cycles, window_cycles, wave;
    string wave_path;
    logic ref_clock = 1'b0, fb_clock = 1'b0, pfd_en = 1'b0;
    logic up, dn;
    real  vctrl, vc1;

    spacp_model dut (
        .ref_clock, .fb_clock, .pfd_en,
        .bias_en(1'b1), .buf_en(1'b1), .preset_en(1'b0),
        .up, .dn, .vctrl, .vc1
    );

    function automatic real ref_edge(input int k);
        return first_edge + k * period;
    endfunction

    task automatic wait_until(input real t);
        if (t > $realtime) #(t - $realtime);
    endtask

    initial begin
        if (!$value$plusargs("vctrl=%f", vctrl_start) || !$value$plusargs("phase_ps=%f", phase) ||
            !$value$plusargs("cycles=%d", cycles))
            $fatal(1, "model_tb: +vctrl, +phase_ps and +cycles are needed");
        if (cycles < 1 || phase <= -first_edge || phase >= period / 2)
            $fatal(1, "model_tb: %0d cycles at %f ps can't be run", cycles, phase);
        run_end = ref_edge(cycles) + 1.5 * period;
        #1 dut.set_filter(vctrl_start, vctrl_start);
    end

    // clocks, and the detector released after the first ref edge as in the core runs
    initial begin
        #2;
        for (int k = 0; ref_edge(k) < run_end; k++) begin
            wait_until(ref_edge(k));
            ref_clock = 1'b1;
            wait_until(ref_edge(k) + period / 2);
            ref_clock = 1'b0;
        end
    end

    initial begin
        #2;
        for (int k = 0; ref_edge(k) + phase < run_end; k++) begin
            wait_until(ref_edge(k) + phase);
            fb_clock = 1'b1;
            wait_until(ref_edge(k) + phase + period / 2);
            fb_clock = 1'b0;
        end
    end

    initial begin
        #2;
        wait_until(first_edge + 0.6 * period);
        pfd_en = 1'b1;
    end

    // net charge into the filter in each whole cycle, each window centred on a ref edge, and the pump's part of it
    initial begin
        real opening, closing, pump_opening, pump_closing;
        #2;
        wait_until(ref_edge(1) - period / 2);
        dut.advance();
        opening = dut.q_pump + dut.q_leak;
        pump_opening = dut.q_pump;
        for (int k = 1; k <= cycles; k++) begin
            wait_until(ref_edge(k) + period / 2);
            dut.advance();
            closing = dut.q_pump + dut.q_leak;
            pump_closing = dut.q_pump;
            $display("charge %0d %.9e", k, closing - opening);
            $display("pump %0d %.9e", k, pump_closing - pump_opening);
            opening = closing;
            pump_opening = pump_closing;
        end
    end

    // vctrl over the last window_cycles cycles and to the end of the run, as the ripple bench reads it
    initial begin
        #2;
        if ($value$plusargs("wave=%s", wave_path)) begin
            if (!$value$plusargs("window=%d", window_cycles) || window_cycles < 1 || window_cycles > cycles)
                $fatal(1, "model_tb: a waveform needs +window of 1 to %0d cycles", cycles);
            wave = $fopen(wave_path, "w");
            if (wave == 0) $fatal(1, "model_tb: can't write %s", wave_path);
            window_start = ref_edge(cycles) + period / 2 - window_cycles * period;
            for (real t = window_start; t <= run_end + sample_step / 2; t += sample_step) begin
                wait_until(t);
                dut.advance();
                $fwrite(wave, "%.9e %.12e\n", t * 1e-12, vctrl);
            end
            $fclose(wave);
        end
    end

    initial begin
        #2;
        wait_until(run_end + sample_step);
        $display("done");
        $finish;
    end

endmodule
