// Real-number model of the baudwake modulator, stepped exactly between events.
`timescale 1ns / 1ps

module baudwake_analog (
    input  logic pd,
    input  logic pdb,
    input  logic rst_int,
    input  logic clk_cmp,
    input  real  vin,       // differential input, V
    output logic bias_ok,
    output logic q,
    output logic qb,
    output real  v1,        // first integrator output, outp - outn, V
    output real  v2         // second integrator output, outp - outn, V
);

    // PARAMETERS
    // SI units. The defaults are the plan's typical values; +params=FILE overrides them.
    real r1 = 100e3;
    real c1 = 8e-12;
    real r2 = 200e3;
    real c2 = 1.5e-12;
    real i1_q1 = 4e-6;           // DAC1 current a side, q high
    real i1_q0 = 4e-6;           // DAC1 current a side, q low
    real i2_q1 = 0.75e-6;
    real i2_q0 = 0.75e-6;
    real gain1 = 3000.0;         // loaded DC gain, V/V
    real gain2 = 3000.0;
    real ugf1 = 40e6;            // loop-gain crossover in the integrator, Hz
    real ugf2 = 40e6;
    real swing1 = 1.2;           // differential output range, V
    real swing2 = 1.2;
    real t_cmp = 6.2e-9;         // clk_cmp to DAC switching
    real vos_cmp = 0.0;          // comparator offset, referred to v2
    real t_bias_ok = 3e-6;       // pd falling to bias_ok
    real t_ota = 6.6e-6;         // pd falling to settled OTAs
    real t_release = 8e-6;       // pd falling to DAC1 gate-filter release
    real dac1_step = 0.0;        // DAC1 relative current change coupled onto its gate at the release
    real dac1_tau = 1e3;         // s, decay of that change through the gate's DC path
    real dac1_edge_rise = 0.0;   // DAC1 charge at a 0 to 1 change of q, in full-scale clocks
    real dac1_edge_fall = 0.0;   // DAC1 charge at a 1 to 0 change of q, in full-scale clocks
    real dac2_edge_rise = 0.0;
    real dac2_edge_fall = 0.0;
    real noise1_floor = 108e-9;  // first integrator, input-referred, V/rtHz
    real noise1_flicker = 3.2e-6;  // V/rtHz at 1 Hz
    real noise2_floor = 81e-9;   // second integrator, referred to its input (R2 alone)
    real noise2_flicker = 0.0;
    real noise1_lorentz = 0.0;   // plateau of a first-order noise term, V/rtHz
    real noise1_corner = 10.0;   // its corner, Hz
    real noise2_lorentz = 0.0;
    real noise2_corner = 10.0;

    // Loaded gain against differential output, from the block runs' output-range sweep. With no
    // table the gain is flat.
    localparam int TABLE = 32;
    real table_swing [0:1][0:TABLE-1];
    real table_db [0:1][0:TABLE-1];
    integer table_size [0:1] = '{0, 0};
    real table_error [0:1][0:TABLE-1];  // summing-node error beyond the linear gain, V

    localparam int SECTIONS = 11;       // flicker sections, two a decade
    localparam real FLICKER_LOW = 3.0;  // Hz, lowest section corner
    localparam real TWO_PI = 6.283185307179586;
    localparam real CLOCK_PERIOD = 195.3125e-9;  // s

    // PARAMETER FILE
    integer seed = 1;

    task read_parameters(input string path);
        integer handle, fields, number, index, stop, point, found;
        string line, text;
        // Icarus scans %s into vectors, not strings, and cannot compare strings in a case
        reg [8*64-1:0] name_bits, rest_bits, key;
        real value;

        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "baudwake_analog: cannot open parameter file %s", path);
        number = 0;
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0) break;
            number = number + 1;

            // strip the comment and the line end
            stop = line.len();
            for (index = 0; index < line.len(); index = index + 1)
                if (stop == line.len() && line[index] == "#") stop = index;
            text = line.substr(0, stop - 1);
            name_bits = '0;
            rest_bits = '0;
            fields = $sscanf(text, "%s %f %s", name_bits, value, rest_bits);
            if (fields <= 0 && name_bits == '0) continue;
            if (fields != 2)
                $fatal(1, "baudwake_analog: %s:%0d: expected 'name value', got '%s'", path, number, text);
            if (name_bits == "r1") r1 = value;
            else if (name_bits == "c1") c1 = value;
            else if (name_bits == "r2") r2 = value;
            else if (name_bits == "c2") c2 = value;
            else if (name_bits == "i1_q1") i1_q1 = value;
            else if (name_bits == "i1_q0") i1_q0 = value;
            else if (name_bits == "i2_q1") i2_q1 = value;
            else if (name_bits == "i2_q0") i2_q0 = value;
            else if (name_bits == "gain1") gain1 = value;
            else if (name_bits == "gain2") gain2 = value;
            else if (name_bits == "ugf1") ugf1 = value;
            else if (name_bits == "ugf2") ugf2 = value;
            else if (name_bits == "swing1") swing1 = value;
            else if (name_bits == "swing2") swing2 = value;
            else if (name_bits == "t_cmp") t_cmp = value;
            else if (name_bits == "vos_cmp") vos_cmp = value;
            else if (name_bits == "t_bias_ok") t_bias_ok = value;
            else if (name_bits == "t_ota") t_ota = value;
            else if (name_bits == "t_release") t_release = value;
            else if (name_bits == "dac1_step") dac1_step = value;
            else if (name_bits == "dac1_tau") dac1_tau = value;
            else if (name_bits == "dac1_edge_rise") dac1_edge_rise = value;
            else if (name_bits == "dac1_edge_fall") dac1_edge_fall = value;
            else if (name_bits == "dac2_edge_rise") dac2_edge_rise = value;
            else if (name_bits == "dac2_edge_fall") dac2_edge_fall = value;
            else if (name_bits == "noise1_floor") noise1_floor = value;
            else if (name_bits == "noise1_flicker") noise1_flicker = value;
            else if (name_bits == "noise2_floor") noise2_floor = value;
            else if (name_bits == "noise2_flicker") noise2_flicker = value;
            else if (name_bits == "noise1_lorentz") noise1_lorentz = value;
            else if (name_bits == "noise1_corner") noise1_corner = value;
            else if (name_bits == "noise2_lorentz") noise2_lorentz = value;
            else if (name_bits == "noise2_corner") noise2_corner = value;
            else begin
                found = 0;
                for (int n = 0; n < 2; n++)
                    for (point = 0; point < TABLE; point++) begin
                        $sformat(key, "gain%0d_swing_%0d", n + 1, point);
                        if (name_bits == key) begin
                            table_swing[n][point] = value;
                            if (point >= table_size[n]) table_size[n] = point + 1;
                            found = 1;
                        end
                        $sformat(key, "gain%0d_db_%0d", n + 1, point);
                        if (name_bits == key) begin
                            table_db[n][point] = value;
                            if (point >= table_size[n]) table_size[n] = point + 1;
                            found = 1;
                        end
                    end
                if (!found)
                    $fatal(1, "baudwake_analog: %s:%0d: unknown parameter '%0s'", path, number, name_bits);
            end
        end
        $fclose(handle);
    endtask

    task automatic check_parameters();
        if (r1 <= 0 || c1 <= 0 || r2 <= 0 || c2 <= 0) $fatal(1, "baudwake_analog: R and C must be positive");
        if (i1_q1 <= 0 || i1_q0 <= 0 || i2_q1 <= 0 || i2_q0 <= 0)
            $fatal(1, "baudwake_analog: DAC currents must be positive");
        if (gain1 <= 1 || gain2 <= 1 || ugf1 <= 0 || ugf2 <= 0)
            $fatal(1, "baudwake_analog: OTA gain must exceed 1 and crossover must be positive");
        if (swing1 <= 0 || swing2 <= 0) $fatal(1, "baudwake_analog: output swing must be positive");
        if (t_cmp < 0 || t_bias_ok < 0 || t_ota < 0 || t_release < 0)
            $fatal(1, "baudwake_analog: delays must not be negative");
        if (noise1_floor < 0 || noise1_flicker < 0 || noise2_floor < 0 || noise2_flicker < 0
                || noise1_lorentz < 0 || noise2_lorentz < 0)
            $fatal(1, "baudwake_analog: noise densities must not be negative");
        if (noise1_corner <= 0 || noise2_corner <= 0) $fatal(1, "baudwake_analog: noise corners must be positive");
        if (dac1_tau <= 0) $fatal(1, "baudwake_analog: dac1_tau must be positive");
        if (dac1_edge_rise < -0.5 || dac1_edge_rise > 0.5 || dac1_edge_fall < -0.5 || dac1_edge_fall > 0.5
                || dac2_edge_rise < -0.5 || dac2_edge_rise > 0.5 || dac2_edge_fall < -0.5 || dac2_edge_fall > 0.5)
            $fatal(1, "baudwake_analog: a DAC's edge charge must lie within half a full-scale clock");
    endtask

    // GAIN AGAINST SWING
    // The sweep gives the incremental gain g(v) at each output, so the summing node of an OTA at
    // output v sits at the integral of dv/g. The part of it beyond v/g(0) enters the loop
    // equations as an input, odd in v since the integrators are fully differential.
    task automatic build_tables();
        real inverse, last_inverse;
        for (int n = 0; n < 2; n++) begin
            if (table_size[n] == 1) $fatal(1, "baudwake_analog: gain%0d table needs at least two points", n + 1);
            for (int k = 0; k < table_size[n]; k++) begin
                if (table_swing[n][k] < 0 || (k > 0 && table_swing[n][k] <= table_swing[n][k - 1]))
                    $fatal(1, "baudwake_analog: gain%0d table swings must start at zero or above and grow", n + 1);
                inverse = $pow(10.0, -table_db[n][k] / 20.0);
                if (k == 0) table_error[n][k] = 0.0;
                else table_error[n][k] = table_error[n][k - 1]
                        + 0.5 * (inverse + last_inverse) * (table_swing[n][k] - table_swing[n][k - 1])
                        - $pow(10.0, -table_db[n][0] / 20.0) * (table_swing[n][k] - table_swing[n][k - 1]);
                last_inverse = inverse;
            end
        end
    endtask

    function automatic real swing_error(input integer n, input real v);
        real size, share, slope;
        integer k;
        if (table_size[n] == 0) return 0.0;
        size = v < 0 ? -v : v;
        k = 1;
        while (k < table_size[n] - 1 && table_swing[n][k] < size) k = k + 1;
        if (size <= table_swing[n][0]) return 0.0;
        slope = (table_error[n][k] - table_error[n][k - 1]) / (table_swing[n][k] - table_swing[n][k - 1]);
        share = table_error[n][k - 1] + slope * (size - table_swing[n][k - 1]);
        return v < 0 ? -share : share;
    endfunction

    // LOOP EQUATIONS
    // Each integrator is an OTA of DC gain A and crossover wu around R and C. With x the OTA input
    // (summing node) and v the output, both differential, u the input and i the DAC current drawn
    // from the summing node:
    //   dv/dt = wu*x - (wu/A)*v
    //   dx/dt = (u - x)/(R*C) - i/C - dv/dt
    // The second integrator's input is v1. With s = [x1, v1, x2, v2] this is ds/dt = M*s + b(t),
    // where b holds the inputs and the DAC currents.
    real m [0:15];

    task automatic build_matrix();
        real a1, a2, wu1, wu2, wp1, wp2;
        a1 = 1.0 / (r1 * c1);
        a2 = 1.0 / (r2 * c2);
        wu1 = TWO_PI * ugf1;
        wu2 = TWO_PI * ugf2;
        wp1 = wu1 / gain1;
        wp2 = wu2 / gain2;
        for (int k = 0; k < 16; k++) m[k] = 0.0;
        m[0] = -(a1 + wu1);  m[1] = wp1;
        m[4] = wu1;          m[5] = -wp1;
        m[9] = a2;           m[10] = -(a2 + wu2);  m[11] = wp2;
        m[14] = wu2;         m[15] = -wp2;
    endtask

    // EXACT STEP
    // Over a step h with b linear in time, s(h) = P*s(0) + G0*b(0) + G1*(b(h) - b(0)), where
    // P = exp(M*h), G0 = integral of exp(M*t) over [0, h] and G1 = integral of exp(M*(h - t))*t/h.
    // They come from a Taylor series at h/2^n and n doublings, and are cached by step length, since
    // the clock repeats the same few steps.
    localparam int CACHE = 8;
    real cache_step [0:CACHE-1];
    real cache_p [0:CACHE*16-1];
    real cache_g0 [0:CACHE*16-1];
    real cache_g1 [0:CACHE*16-1];
    integer cache_used = 0;
    integer cache_next = 0;

    real tp [0:15];
    real tg0 [0:15];
    real tg1 [0:15];
    real tw [0:15];

    task automatic propagators(input real h);
        real norm, scaled, term [0:15], next [0:15], power_p [0:15], power_g0 [0:15], power_g1 [0:15];
        integer doublings, order;
        norm = 0.0;
        for (int k = 0; k < 16; k++) if ((m[k] < 0 ? -m[k] : m[k]) > norm) norm = (m[k] < 0 ? -m[k] : m[k]);
        doublings = 0;
        scaled = h;
        while (4.0 * norm * scaled > 0.5) begin
            scaled = scaled / 2.0;
            doublings = doublings + 1;
        end

        // series of (M t)^k / k! with t = scaled
        for (int k = 0; k < 16; k++) begin
            term[k] = (k % 5 == 0) ? 1.0 : 0.0;
            tp[k] = term[k];
            tg0[k] = scaled * term[k];
            tg1[k] = scaled * term[k] / 2.0;
        end
        for (order = 1; order <= 14; order++) begin
            for (int row = 0; row < 4; row++)
                for (int col = 0; col < 4; col++) begin
                    next[4*row + col] = 0.0;
                    for (int j = 0; j < 4; j++) next[4*row + col] += m[4*row + j] * term[4*j + col];
                    next[4*row + col] = next[4*row + col] * scaled / order;
                end
            for (int k = 0; k < 16; k++) begin
                term[k] = next[k];
                tp[k] += term[k];
                tg0[k] += scaled * term[k] / (order + 1);
                tg1[k] += scaled * term[k] / ((order + 1) * (order + 2));
            end
        end

        // doublings: P <- P*P, G0 <- (I + P)*G0, G1 <- (P*G1 + G0 + G1)/2
        repeat (doublings) begin
            for (int row = 0; row < 4; row++)
                for (int col = 0; col < 4; col++) begin
                    power_p[4*row + col] = 0.0;
                    power_g0[4*row + col] = tg0[4*row + col];
                    power_g1[4*row + col] = tg0[4*row + col] + tg1[4*row + col];
                    for (int j = 0; j < 4; j++) begin
                        power_p[4*row + col] += tp[4*row + j] * tp[4*j + col];
                        power_g0[4*row + col] += tp[4*row + j] * tg0[4*j + col];
                        power_g1[4*row + col] += tp[4*row + j] * tg1[4*j + col];
                    end
                end
            for (int k = 0; k < 16; k++) begin
                tp[k] = power_p[k];
                tg0[k] = power_g0[k];
                tg1[k] = power_g1[k] / 2.0;
            end
        end
    endtask

    task automatic lookup(input real h, output integer slot);
        slot = -1;
        for (int k = 0; k < cache_used; k++)
            if (slot < 0 && cache_step[k] == h) slot = k;
        if (slot < 0) begin
            propagators(h);
            slot = cache_next;
            cache_next = (cache_next + 1) % CACHE;
            if (cache_used < CACHE) cache_used = cache_used + 1;
            cache_step[slot] = h;
            for (int k = 0; k < 16; k++) begin
                cache_p[16*slot + k] = tp[k];
                cache_g0[16*slot + k] = tg0[k];
                cache_g1[16*slot + k] = tg1[k];
            end
        end
    endtask

    // NOISE
    // Input-referred noise of each integrator, floor^2 + flicker^2/f + lorentz^2/(1 + (f/corner)^2),
    // held for one clock. The flicker part is a sum of first-order sections, two a decade, weighted
    // to approximate 1/f. The last term is one more section; at 125 C DAC1's filtered gate gives
    // such a term below a few hundred hertz.
    real noise1, noise2;
    real section1 [0:SECTIONS-1];
    real section2 [0:SECTIONS-1];
    real pole [0:SECTIONS-1];
    real drive1 [0:SECTIONS-1];
    real drive2 [0:SECTIONS-1];
    real white1, white2;
    real slow1, slow2, slow_pole1, slow_pole2, slow_drive1, slow_drive2;
    real spare;
    logic spare_valid = 1'b0;

    function automatic real uniform();
        integer draw;
        draw = $random(seed);
        return ($itor(draw) + 2147483648.5) / 4294967297.0;
    endfunction

    task automatic gaussian(output real value);
        real radius, angle;
        if (spare_valid) begin
            value = spare;
            spare_valid = 1'b0;
        end else begin
            radius = $sqrt(-2.0 * $ln(uniform()));
            angle = TWO_PI * uniform();
            value = radius * $cos(angle);
            spare = radius * $sin(angle);
            spare_valid = 1'b1;
        end
    endtask

    task automatic setup_noise(input real period);
        real ratio, corner, weight, variance;
        ratio = $pow(10.0, 0.5);
        // sum of Lorentzians c_k/(1 + (f/f_k)^2) with c_k = weight*K/f_k approaches K/f
        weight = 2.0 * $ln(ratio) / 3.141592653589793;
        for (int k = 0; k < SECTIONS; k++) begin
            corner = FLICKER_LOW * $pow(ratio, k);
            pole[k] = $exp(-TWO_PI * corner * period);
            variance = weight / corner * 3.141592653589793 * corner / 2.0;
            drive1[k] = noise1_flicker * $sqrt(variance * (1.0 - pole[k] * pole[k]));
            drive2[k] = noise2_flicker * $sqrt(variance * (1.0 - pole[k] * pole[k]));
            section1[k] = 0.0;
            section2[k] = 0.0;
        end
        // a section of variance s^2 and corner fc has a plateau of 2*s^2/(pi*fc)
        slow_pole1 = $exp(-TWO_PI * noise1_corner * period);
        slow_pole2 = $exp(-TWO_PI * noise2_corner * period);
        slow_drive1 = noise1_lorentz * $sqrt(3.141592653589793 * noise1_corner / 2.0 * (1.0 - slow_pole1 * slow_pole1));
        slow_drive2 = noise2_lorentz * $sqrt(3.141592653589793 * noise2_corner / 2.0 * (1.0 - slow_pole2 * slow_pole2));
        slow1 = 0.0;
        slow2 = 0.0;

        // a held sequence of variance s^2 has a one-sided density of 2*s^2*T
        white1 = noise1_floor / $sqrt(2.0 * period);
        white2 = noise2_floor / $sqrt(2.0 * period);
        noise1 = 0.0;
        noise2 = 0.0;
    endtask

    task automatic next_noise();
        real draw;
        gaussian(draw);
        noise1 = white1 * draw;
        gaussian(draw);
        noise2 = white2 * draw;
        if (noise1_flicker > 0)
            for (int k = 0; k < SECTIONS; k++) begin
                gaussian(draw);
                section1[k] = pole[k] * section1[k] + drive1[k] * draw;
                noise1 += section1[k];
            end
        if (noise2_flicker > 0)
            for (int k = 0; k < SECTIONS; k++) begin
                gaussian(draw);
                section2[k] = pole[k] * section2[k] + drive2[k] * draw;
                noise2 += section2[k];
            end
        if (noise1_lorentz > 0) begin
            gaussian(draw);
            slow1 = slow_pole1 * slow1 + slow_drive1 * draw;
            noise1 += slow1;
        end
        if (noise2_lorentz > 0) begin
            gaussian(draw);
            slow2 = slow_pole2 * slow2 + slow_drive2 * draw;
            noise2 += slow2;
        end
    endtask

    // STATE
    real s [0:3];
    real last_time;              // s
    real last_vin;
    logic feedback = 1'b0;       // DAC state, q as the DACs see it
    logic ota_on = 1'b0;
    logic released = 1'b0;
    logic stepped = 1'b0;        // gate filter released and integrators running
    real step_time = 0.0;        // s, when the release step was coupled onto DAC1's gate
    logic configured = 1'b0;
    logic held = 1'b1;           // integrators shorted or unpowered since the last step
    integer wake_count = 0;

    function automatic real dac1_current();
        real current;
        current = feedback ? 2.0 * i1_q1 : -2.0 * i1_q0;
        if (stepped) current = current * (1.0 + dac1_step * $exp(-($realtime * 1e-9 - step_time) / dac1_tau));
        return bias_ok ? current : 0.0;
    endfunction

    function automatic real dac2_current();
        real current;
        current = feedback ? 2.0 * i2_q1 : -2.0 * i2_q0;
        return bias_ok ? current : 0.0;
    endfunction

    // Bring the state to now with the inputs held since the last call, vin linear in between.
    task automatic advance();
        real now, h, b0 [0:3], step [0:3], next [0:3], error1, error2;
        integer slot;
        now = $realtime * 1e-9;
        h = now - last_time;
        if (!configured || h <= 0.0) begin
            last_vin = vin;
            held = pd || rst_int || !ota_on;
            return;
        end

        if (held) begin
            for (int k = 0; k < 4; k++) s[k] = 0.0;
        end else begin
            error1 = TWO_PI * ugf1 * swing_error(0, s[1]);
            error2 = TWO_PI * ugf2 * swing_error(1, s[3]);
            b0[0] = (last_vin + noise1) / (r1 * c1) - dac1_current() / c1 + error1;
            b0[1] = -error1;
            b0[2] = noise2 / (r2 * c2) - dac2_current() / c2 + error2;
            b0[3] = -error2;
            step[0] = (vin - last_vin) / (r1 * c1);

            h = 1e-12 * $floor(h * 1e12 + 0.5);  // whole picoseconds, so repeated steps hit the cache
            lookup(h, slot);
            for (int row = 0; row < 4; row++) begin
                next[row] = cache_g1[16*slot + 4*row] * step[0];
                for (int j = 0; j < 4; j++) next[row] += cache_g0[16*slot + 4*row + j] * b0[j];
                for (int j = 0; j < 4; j++) next[row] += cache_p[16*slot + 4*row + j] * s[j];
            end
            for (int k = 0; k < 4; k++) s[k] = next[k];

            // output clipping: the charge that the clipped output cannot take moves the summing node
            clip(1, swing1);
            clip(3, swing2);
        end
        last_time = now;
        last_vin = vin;
        held = pd || rst_int || !ota_on;
        v1 = s[1];
        v2 = s[3];
    endtask

    task automatic clip(input integer index, input real limit);
        real excess;
        excess = 0.0;
        if (s[index] > limit) excess = s[index] - limit;
        if (s[index] < -limit) excess = s[index] + limit;
        s[index] -= excess;
        s[index - 1] += excess;
    endtask

    // SETUP
    initial begin
        string path;
        real period;
        if ($value$plusargs("params=%s", path)) read_parameters(path);
        if ($value$plusargs("seed=%d", seed)) begin end
        check_parameters();
        build_tables();
        build_matrix();
        period = 195.3125e-9;
        if ($value$plusargs("noise_period=%f", period)) begin end
        setup_noise(period);
        for (int k = 0; k < 4; k++) s[k] = 0.0;
        last_time = 0.0;
        last_vin = 0.0;
        v1 = 0.0;
        v2 = 0.0;
        q = 1'b0;
        qb = 1'b1;
        bias_ok = 1'b0;
        configured = 1'b1;
    end

    // WAKE-UP
    // bias_ok, the OTAs and the DAC1 gate filter each follow pd falling by their own time.
    always @(pd) begin
        advance();
        wake_count = wake_count + 1;
        bias_ok = 1'b0;
        ota_on = 1'b0;
        released = 1'b0;
        stepped = 1'b0;
        if (!pd) fork
            wake_step(wake_count, 0, t_bias_ok);
            wake_step(wake_count, 1, t_ota);
            wake_step(wake_count, 2, t_release);
        join_none
    end

    task automatic wake_step(input integer count, input integer which, input real delay);
        #(delay * 1e9);
        if (count == wake_count && !pd) begin
            advance();
            case (which)
                0: bias_ok = 1'b1;
                1: ota_on = 1'b1;
                default: begin
                    released = 1'b1;
                    if (!rst_int) take_step();
                end
            endcase
            held = pd || rst_int || !ota_on;
        end
    endtask

    // DAC1's filtered gate holds whatever couples onto it once the bypass has opened, and the
    // integrator release (rstb rising) does so, so the step is taken at the later of the two.
    always @(rst_int) begin
        advance();
        if (released && !rst_int && !stepped) take_step();
    end

    task automatic take_step();
        stepped = 1'b1;
        step_time = $realtime * 1e-9;
    endtask

    // COMPARATOR AND DACS
    always @(posedge clk_cmp) if (clk_cmp === 1'b1) begin
        advance();
        next_noise();
        q <= #(t_cmp * 1e9) (v2 > vos_cmp);
        qb <= #(t_cmp * 1e9) !(v2 > vos_cmp);
    end

    always @(negedge clk_cmp) advance();

    // Each DAC adds its own charge at a change of q, measured per direction in a full-scale clock's
    // charge and signed as the charge of a clock with q high, so its even part follows the density of
    // changes.
    always @(q) begin
        advance();
        if (!held && bias_ok && (q === 1'b1 || q === 1'b0) && q !== feedback) begin
            s[0] -= (q ? dac1_edge_rise : dac1_edge_fall) * (i1_q1 + i1_q0) * CLOCK_PERIOD / c1;
            s[2] -= (q ? dac2_edge_rise : dac2_edge_fall) * (i2_q1 + i2_q0) * CLOCK_PERIOD / c2;
        end
        feedback = q;
    end

endmodule


module baudwake_model (
    input  logic clk,
    input  logic en,
    input  real  vin,
    output logic dout,
    output logic ready
);

    logic pd, pdb, bias_ok, rst_int, clk_cmp, q, qb;
    real v1, v2;

    baudwake_analog analog (
        .pd(pd), .pdb(pdb), .rst_int(rst_int), .clk_cmp(clk_cmp), .vin(vin),
        .bias_ok(bias_ok), .q(q), .qb(qb), .v1(v1), .v2(v2)
    );

    seq sequencer (
        .clk(clk), .en(en), .bias_ok(bias_ok), .q(q),
        .pd(pd), .pdb(pdb), .rst_int(rst_int), .clk_cmp(clk_cmp), .dout(dout), .ready(ready)
    );

endmodule
