`timescale 1ps / 1fs

// Real-number model of the spacp detector, pump and loop filter.
// The detector's flip-flops are set by ref_clock and fb_clock and cleared together a reset delay after both are
// set, and pfd_en low holds them clear. Each pump side steers Icp into vctrl from a steering delay after its
// detector output rises until a steering delay after it falls, with its current a lag behind its cascode gates,
// and leaves a charge at turn-off that depends on the pulse width. Between events the filter with the preset
// paths is linear, and we advance it in closed form.
//
// Every value is SI. The defaults are the typical design values. +spacp_params=FILE replaces any of them at time 0
// from lines of "name value ...", with # starting a comment, and a line that can't be read is fatal. Tables are
// given against vctrl_points, the reset delays against reset_separations (dn's rise less up's), and the turn-off
// charges against up_widths or dn_widths for each vctrl point in turn.
module spacp_model #(
    parameter real OUTPUT_STEP = 10.0  // ps between refreshes of vctrl and vc1 when no event falls
) (
    input  logic ref_clock, fb_clock,
    input  logic pfd_en, bias_en, buf_en, preset_en,
    output logic up, dn,
    output real  vctrl, vc1
);

    localparam int MAX_POINTS = 8;
    localparam int ICP_UP = 0, ICP_DN = 1, LEAK_VCTRL = 2, LEAK_VC1 = 3, LAG_UP = 4, LAG_DN = 5, RESET_UP = 6, RESET_DN = 7;
    localparam int VCTRL_GRID = 0, SEPARATION_GRID = 1, UP_WIDTH_GRID = 2, DN_WIDTH_GRID = 3;

    // supply and filter
    real vdda = 1.2;
    real R = 8e3;
    real C1 = 80e-12;
    real C2 = 5e-12;
    real Cvco = 200e-15;

    // detector
    real t_ref_up = 150e-12;  // ref_clock edge to up
    real t_fb_dn = 150e-12;   // fb_clock edge to dn
    real t_rearm = 1.2e-9;    // later of up and dn to the flip-flops' release from clear
    // later of up and dn to the fall of each
    int  separation_count = 1;
    real reset_separations[MAX_POINTS] = '{0, 0, 0, 0, 0, 0, 0, 0};
    real t_reset_up[MAX_POINTS] = '{334e-12, 0, 0, 0, 0, 0, 0, 0};
    real t_reset_dn[MAX_POINTS] = '{334e-12, 0, 0, 0, 0, 0, 0, 0};

    // pump steering, from the detector output's edge to the cascode gates' crossing
    real tau_up_on = 120e-12;
    real tau_up_off = 120e-12;
    real tau_dn_on = 120e-12;
    real tau_dn_off = 120e-12;

    // pump currents and filter leakage against vctrl
    int  vctrl_count = 3;
    real vctrl_points[MAX_POINTS] = '{0.4, 0.55, 0.7, 0, 0, 0, 0, 0};
    real Icp_up[MAX_POINTS] = '{100e-6, 100e-6, 100e-6, 0, 0, 0, 0, 0};
    real Icp_dn[MAX_POINTS] = '{100e-6, 100e-6, 100e-6, 0, 0, 0, 0, 0};
    real leak_vctrl[MAX_POINTS] = '{0, 0, 0, 0, 0, 0, 0, 0};
    real leak_vc1[MAX_POINTS] = '{0, 0, 0, 0, 0, 0, 0, 0};
    // each side's current at vctrl behind its cascode gates' crossing
    real lag_up[MAX_POINTS] = '{0, 0, 0, 0, 0, 0, 0, 0};
    real lag_dn[MAX_POINTS] = '{0, 0, 0, 0, 0, 0, 0, 0};

    // charge at turn-off beyond Icp over the steered time, against pulse width
    int  up_width_count = 1;
    int  dn_width_count = 1;
    real up_widths[MAX_POINTS] = '{334e-12, 0, 0, 0, 0, 0, 0, 0};
    real dn_widths[MAX_POINTS] = '{334e-12, 0, 0, 0, 0, 0, 0, 0};
    real q_up[MAX_POINTS * MAX_POINTS];  // vctrl point v and width w at v * MAX_POINTS + w
    real q_dn[MAX_POINTS * MAX_POINTS];

    // preset dividers, Thevenin resistance of each path
    real preset_ratio = 0.458;
    real R_preset_vctrl = 2.5e3;
    real R_preset_vc1 = 223.0;

    // charge into the filter since time 0, for testbenches
    real q_pump = 0.0;
    real q_leak = 0.0;

    logic clearing = 1'b0;
    logic steer_up = 1'b0;
    logic steer_dn = 1'b0;
    real  up_rise = 0.0, dn_rise = 0.0, up_width = 0.0, dn_width = 0.0;

    // the linear system dx/dt = A x + b with x = (vctrl, vc1), and the sources of the present interval
    real a11, a12, a21, a22, lambda1, lambda2;
    real b1, b2, i_pump, i_leak;
    real t_last = 0.0;

    initial begin
        up = 1'b0;
        dn = 1'b0;
        vctrl = 0.0;
        vc1 = 0.0;
        for (int i = 0; i < MAX_POINTS * MAX_POINTS; i++) begin
            q_up[i] = 0.0;
            q_dn[i] = 0.0;
        end
        read_parameters();
        update_sources();
    end

    // parameter file

    string tokens[$];
    real   numbers[$];
    int    table_sizes[8] = '{-1, -1, -1, -1, -1, -1, -1, -1};
    real   q_up_values[$], q_dn_values[$];
    bit    q_up_given = 0, q_dn_given = 0;

    // space, tab, line feed or carriage return
    function automatic bit blank(input byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    // the words of a line up to a #
    function automatic void split(input string line);
        int i, start;
        i = 0;
        tokens.delete();
        while (i < line.len() && line[i] != 8'd35) begin
            while (i < line.len() && blank(line[i])) i++;
            start = i;
            while (i < line.len() && !blank(line[i]) && line[i] != 8'd35) i++;
            if (i > start) tokens.push_back(line.substr(start, i - 1));
        end
    endfunction

    // every word after the name as a finite number
    function automatic bit read_numbers();
        real value;
        string rest;
        numbers.delete();
        for (int i = 1; i < tokens.size(); i++) begin
            if ($sscanf(tokens[i], "%f%s", value, rest) != 1) return 0;
            if (value != value || value - value != 0.0) return 0;
            numbers.push_back(value);
        end
        return 1;
    endfunction

    task automatic read_parameters();
        string path, line, name, seen[$];
        int file, row;
        if (!$value$plusargs("spacp_params=%s", path)) return;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "spacp_model: can't open the parameter file %s", path);
        row = 0;
        while ($fgets(line, file)) begin
            row++;
            split(line);
            if (tokens.size() == 0) continue;
            name = tokens[0];
            if (!read_numbers()) $fatal(1, "spacp_model: %s line %0d: %s holds a value that is not a number", path, row, name);
            foreach (seen[i]) if (seen[i] == name) $fatal(1, "spacp_model: %s line %0d: %s given twice", path, row, name);
            seen.push_back(name);
            if (!take(name)) $fatal(1, "spacp_model: %s line %0d: %s is unknown or has %0d values", path, row, name, numbers.size());
        end
        $fclose(file);
        check_parameters(path);
    endtask

    // Stores one line's numbers, and the length of a table for the checks once the file is read.
    // Icarus can't take a string as a case expression, so the names are compared one by one.
    function automatic bit take(input string name);
        real value;
        int count, table_index;
        count = numbers.size();
        value = count > 0 ? numbers[0] : 0.0;
        if (name == "vdda") vdda = value;
        else if (name == "R") R = value;
        else if (name == "C1") C1 = value;
        else if (name == "C2") C2 = value;
        else if (name == "Cvco") Cvco = value;
        else if (name == "t_ref_up") t_ref_up = value;
        else if (name == "t_fb_dn") t_fb_dn = value;
        else if (name == "t_rearm") t_rearm = value;
        else if (name == "tau_up_on") tau_up_on = value;
        else if (name == "tau_up_off") tau_up_off = value;
        else if (name == "tau_dn_on") tau_dn_on = value;
        else if (name == "tau_dn_off") tau_dn_off = value;
        else if (name == "preset_ratio") preset_ratio = value;
        else if (name == "R_preset_vctrl") R_preset_vctrl = value;
        else if (name == "R_preset_vc1") R_preset_vc1 = value;
        else if (name == "q_up" || name == "q_dn") begin
            if (name == "q_up") begin
                q_up_values = numbers;
                q_up_given = 1;
            end else begin
                q_dn_values = numbers;
                q_dn_given = 1;
            end
            return count >= 1;
        end else begin
            if (count < 1 || count > MAX_POINTS) return 0;
            if (name == "vctrl_points") vctrl_count = count;
            else if (name == "reset_separations") separation_count = count;
            else if (name == "up_widths") up_width_count = count;
            else if (name == "dn_widths") dn_width_count = count;
            else begin
                if (name == "Icp_up") table_index = ICP_UP;
                else if (name == "Icp_dn") table_index = ICP_DN;
                else if (name == "leak_vctrl") table_index = LEAK_VCTRL;
                else if (name == "leak_vc1") table_index = LEAK_VC1;
                else if (name == "lag_up") table_index = LAG_UP;
                else if (name == "lag_dn") table_index = LAG_DN;
                else if (name == "t_reset_up") table_index = RESET_UP;
                else if (name == "t_reset_dn") table_index = RESET_DN;
                else return 0;
                table_sizes[table_index] = count;
            end
            for (int i = 0; i < count; i++)
                if (name == "vctrl_points") vctrl_points[i] = numbers[i];
                else if (name == "reset_separations") reset_separations[i] = numbers[i];
                else if (name == "up_widths") up_widths[i] = numbers[i];
                else if (name == "dn_widths") dn_widths[i] = numbers[i];
                else if (name == "Icp_up") Icp_up[i] = numbers[i];
                else if (name == "Icp_dn") Icp_dn[i] = numbers[i];
                else if (name == "leak_vctrl") leak_vctrl[i] = numbers[i];
                else if (name == "leak_vc1") leak_vc1[i] = numbers[i];
                else if (name == "lag_up") lag_up[i] = numbers[i];
                else if (name == "lag_dn") lag_dn[i] = numbers[i];
                else if (name == "t_reset_up") t_reset_up[i] = numbers[i];
                else t_reset_dn[i] = numbers[i];
            return 1;
        end
        return count == 1;
    endfunction

    function automatic int grid_count(input int grid);
        case (grid)
            VCTRL_GRID: return vctrl_count;
            SEPARATION_GRID: return separation_count;
            UP_WIDTH_GRID: return up_width_count;
            default: return dn_width_count;
        endcase
    endfunction

    function automatic bit rising(input int grid);
        for (int i = 1; i < grid_count(grid); i++)
            if (grid_point(grid, i) <= grid_point(grid, i - 1)) return 0;
        return 1;
    endfunction

    task automatic check_parameters(input string path);
        for (int t = ICP_UP; t <= RESET_DN; t++)
            if (table_sizes[t] >= 0 && table_sizes[t] != (t >= RESET_UP ? separation_count : vctrl_count))
                $fatal(1, "spacp_model: %s: a table has %0d values, not one for each of its points", path, table_sizes[t]);
        if (q_up_given) begin
            if (q_up_values.size() != vctrl_count * up_width_count)
                $fatal(1, "spacp_model: %s: q_up needs %0d values", path, vctrl_count * up_width_count);
            for (int v = 0; v < vctrl_count; v++)
                for (int w = 0; w < up_width_count; w++) q_up[v * MAX_POINTS + w] = q_up_values[v * up_width_count + w];
        end
        if (q_dn_given) begin
            if (q_dn_values.size() != vctrl_count * dn_width_count)
                $fatal(1, "spacp_model: %s: q_dn needs %0d values", path, vctrl_count * dn_width_count);
            for (int v = 0; v < vctrl_count; v++)
                for (int w = 0; w < dn_width_count; w++) q_dn[v * MAX_POINTS + w] = q_dn_values[v * dn_width_count + w];
        end
        for (int g = VCTRL_GRID; g <= DN_WIDTH_GRID; g++)
            if (!rising(g)) $fatal(1, "spacp_model: %s: the points of a table must rise", path);
        if (!(R > 0 && C1 > 0 && C2 > 0 && Cvco >= 0 && vdda > 0 && R_preset_vctrl > 0 && R_preset_vc1 > 0))
            $fatal(1, "spacp_model: %s: supply, resistances and capacitances must be positive", path);
        if (!(t_ref_up >= 0 && t_fb_dn >= 0 && tau_up_on >= 0 && tau_up_off >= 0 && tau_dn_on >= 0 && tau_dn_off >= 0))
            $fatal(1, "spacp_model: %s: delays must not be negative", path);
        for (int i = 0; i < vctrl_count; i++)
            if (!(tau_up_on + lag_up[i] >= 0 && tau_up_off + lag_up[i] >= 0 && tau_dn_on + lag_dn[i] >= 0 &&
                  tau_dn_off + lag_dn[i] >= 0))
                $fatal(1, "spacp_model: %s: a lag must not put a side's current ahead of its detector output", path);
        for (int i = 0; i < separation_count; i++)
            if (!(t_reset_up[i] > 0 && t_reset_dn[i] > 0 && t_rearm > t_reset_up[i] && t_rearm > t_reset_dn[i]))
                $fatal(1, "spacp_model: %s: reset delays must be positive and end before t_rearm", path);
    endtask

    // tables
    // Linear between points and held beyond the ends. A position is the index of the lower point plus the
    // fraction of the way to the next.

    function automatic real grid_point(input int grid, input int i);
        case (grid)
            VCTRL_GRID: return vctrl_points[i];
            SEPARATION_GRID: return reset_separations[i];
            UP_WIDTH_GRID: return up_widths[i];
            default: return dn_widths[i];
        endcase
    endfunction

    function automatic real position(input int grid, input real x);
        int i, count;
        count = grid_count(grid);
        if (count == 1 || x <= grid_point(grid, 0)) return 0.0;
        if (x >= grid_point(grid, count - 1)) return count - 1;
        i = 0;
        while (x > grid_point(grid, i + 1)) i++;
        return i + (x - grid_point(grid, i)) / (grid_point(grid, i + 1) - grid_point(grid, i));
    endfunction

    function automatic real entry(input int table_index, input int i);
        case (table_index)
            ICP_UP: return Icp_up[i];
            ICP_DN: return Icp_dn[i];
            LEAK_VCTRL: return leak_vctrl[i];
            LEAK_VC1: return leak_vc1[i];
            LAG_UP: return lag_up[i];
            LAG_DN: return lag_dn[i];
            RESET_UP: return t_reset_up[i];
            default: return t_reset_dn[i];
        endcase
    endfunction

    function automatic real lookup(input int table_index, input real x);
        real at, fraction;
        int i;
        at = position(table_index >= RESET_UP ? SEPARATION_GRID : VCTRL_GRID, x);
        i = $floor(at);
        fraction = at - i;
        if (fraction == 0.0) return entry(table_index, i);
        return (1.0 - fraction) * entry(table_index, i) + fraction * entry(table_index, i + 1);
    endfunction

    function automatic real charge_entry(input bit up_side, input int v, input real width_at);
        int w, first;
        real fraction, low;
        w = $floor(width_at);
        fraction = width_at - w;
        first = v * MAX_POINTS + w;
        low = up_side ? q_up[first] : q_dn[first];
        if (fraction == 0.0) return low;
        return (1.0 - fraction) * low + fraction * (up_side ? q_up[first + 1] : q_dn[first + 1]);
    endfunction

    function automatic real edge_charge(input real width, input real v, input bit up_side);
        real at, width_at, fraction;
        int i;
        at = position(VCTRL_GRID, v);
        width_at = position(up_side ? UP_WIDTH_GRID : DN_WIDTH_GRID, width);
        i = $floor(at);
        fraction = at - i;
        if (fraction == 0.0) return charge_entry(up_side, i, width_at);
        return (1.0 - fraction) * charge_entry(up_side, i, width_at) + fraction * charge_entry(up_side, i + 1, width_at);
    endfunction

    // filter

    // (e^(lambda t) - 1) / lambda, which tends to t as lambda goes to 0
    function automatic real growth(input real lambda, input real t);
        if (lambda * t > -1e-9 && lambda * t < 1e-9) return t * (1.0 + lambda * t / 2.0);
        return ($exp(lambda * t) - 1.0) / lambda;
    endfunction

    // (C2 + Cvco) dvctrl/dt = i_pump + leak_vctrl - (vctrl - vc1)/R + (preset_ratio vdda - vctrl)/R_preset_vctrl
    // C1 dvc1/dt = leak_vc1 + (vctrl - vc1)/R + (preset_ratio vdda - vc1)/R_preset_vc1
    // The preset terms apply only while preset_en is high. a12 a21 > 0, so the eigenvalues are real and apart.
    function automatic void update_sources();
        real Ct, g_vctrl, g_vc1, trace, determinant, leak_into_vctrl, leak_into_vc1;
        Ct = C2 + Cvco;
        g_vctrl = 0.0;
        g_vc1 = 0.0;
        if (preset_en === 1'b1) begin
            g_vctrl = 1.0 / R_preset_vctrl;
            g_vc1 = 1.0 / R_preset_vc1;
        end
        a11 = -(1.0 / R + g_vctrl) / Ct;
        a12 = 1.0 / (R * Ct);
        a21 = 1.0 / (R * C1);
        a22 = -(1.0 / R + g_vc1) / C1;
        trace = a11 + a22;
        determinant = a11 * a22 - a12 * a21;
        lambda2 = (trace - $sqrt((a11 - a22) * (a11 - a22) + 4.0 * a12 * a21)) / 2.0;
        lambda1 = determinant / lambda2;

        // Icp is taken at the vctrl of the interval's start, because it moves by about 1% over 0.4 to 0.7 V.
        i_pump = 0.0;
        if (bias_en === 1'b1 && buf_en === 1'b1) begin
            if (steer_up) i_pump += lookup(ICP_UP, vctrl);
            if (steer_dn) i_pump -= lookup(ICP_DN, vctrl);
        end
        leak_into_vctrl = lookup(LEAK_VCTRL, vctrl);
        leak_into_vc1 = lookup(LEAK_VC1, vctrl);
        i_leak = leak_into_vctrl + leak_into_vc1;
        b1 = (i_pump + leak_into_vctrl + g_vctrl * preset_ratio * vdda) / Ct;
        b2 = (leak_into_vc1 + g_vc1 * preset_ratio * vdda) / C1;
    endfunction

    // x(t) = P1 (e^(lambda1 t) x0 + E1 b) + P2 (e^(lambda2 t) x0 + E2 b), with E = (e^(lambda t) - 1) / lambda
    // and the projectors P1 = (A - lambda2) / (lambda1 - lambda2) and P2 = 1 - P1
    function automatic void advance();
        real t, e1, e2, u1, u2, w1, w2, d1, d2;
        t = ($realtime - t_last) * 1e-12;
        t_last = $realtime;
        if (t <= 0.0) return;
        e1 = $exp(lambda1 * t);
        e2 = $exp(lambda2 * t);
        u1 = e1 * vctrl + growth(lambda1, t) * b1;
        u2 = e1 * vc1 + growth(lambda1, t) * b2;
        w1 = e2 * vctrl + growth(lambda2, t) * b1;
        w2 = e2 * vc1 + growth(lambda2, t) * b2;
        d1 = u1 - w1;
        d2 = u2 - w2;
        vctrl = w1 + ((a11 - lambda2) * d1 + a12 * d2) / (lambda1 - lambda2);
        vc1 = w2 + (a21 * d1 + (a22 - lambda2) * d2) / (lambda1 - lambda2);
        q_pump += i_pump * t;
        q_leak += i_leak * t;
    endfunction

    // Sets both filter nodes, for a testbench that starts from a chosen vctrl.
    function automatic void set_filter(input real vctrl_start, input real vc1_start);
        advance();
        vctrl = vctrl_start;
        vc1 = vc1_start;
        update_sources();
    endfunction

    always #(OUTPUT_STEP) advance();

    // detector

    always @(posedge ref_clock)
        if (pfd_en === 1'b1 && !clearing) begin
            #(t_ref_up * 1e12);
            if (pfd_en === 1'b1 && !clearing && !up) begin
                up_rise = $realtime;
                up = 1'b1;
            end
        end

    always @(posedge fb_clock)
        if (pfd_en === 1'b1 && !clearing) begin
            #(t_fb_dn * 1e12);
            if (pfd_en === 1'b1 && !clearing && !dn) begin
                dn_rise = $realtime;
                dn = 1'b1;
            end
        end

    // Only the reset ends a pulse. Its delay depends on how far apart up and dn rose.
    always @(posedge up or posedge dn)
        if (up && dn) begin
            real separation;
            separation = (dn_rise - up_rise) * 1e-12;
            clearing = 1'b1;
            fork
                #(lookup(RESET_UP, separation) * 1e12) up = 1'b0;
                #(lookup(RESET_DN, separation) * 1e12) dn = 1'b0;
                #(t_rearm * 1e12) clearing = 1'b0;
            join
        end

    always @(pfd_en)
        if (pfd_en !== 1'b1) begin
            up = 1'b0;
            dn = 1'b0;
        end

    // pump steering
    // A turn-off never comes before its own turn-on, so a short pulse can't leave a side steered.

    function automatic real later_of(input real a, input real b);
        return a > b ? a : b;
    endfunction

    // The lag is taken at the vctrl of each detector edge.

    always @(posedge up) begin
        advance();
        steer_up <= #((tau_up_on + lookup(LAG_UP, vctrl)) * 1e12) 1'b1;
    end

    always @(negedge up) begin
        advance();
        up_width = ($realtime - up_rise) * 1e-12;
        steer_up <= #((later_of(tau_up_off, tau_up_on - up_width) + lookup(LAG_UP, vctrl)) * 1e12) 1'b0;
    end

    always @(posedge dn) begin
        advance();
        steer_dn <= #((tau_dn_on + lookup(LAG_DN, vctrl)) * 1e12) 1'b1;
    end

    always @(negedge dn) begin
        advance();
        dn_width = ($realtime - dn_rise) * 1e-12;
        steer_dn <= #((later_of(tau_dn_off, tau_dn_on - dn_width) + lookup(LAG_DN, vctrl)) * 1e12) 1'b0;
    end

    always @(steer_up or steer_dn or bias_en or buf_en or preset_en) begin
        advance();
        update_sources();
    end

    // charge at turn-off, onto C2 at once
    always @(negedge steer_up)
        if (bias_en === 1'b1 && buf_en === 1'b1) begin
            real q;
            advance();
            q = edge_charge(up_width, vctrl, 1'b1);
            vctrl += q / (C2 + Cvco);
            q_pump += q;
            update_sources();
        end

    always @(negedge steer_dn)
        if (bias_en === 1'b1 && buf_en === 1'b1) begin
            real q;
            advance();
            q = edge_charge(dn_width, vctrl, 1'b0);
            vctrl -= q / (C2 + Cvco);
            q_pump -= q;
            update_sources();
        end

endmodule
