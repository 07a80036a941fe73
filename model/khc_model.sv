// khucoilbias real-number model

`timescale 1ns / 1ps

module khc_model #(
    parameter real STEP_NS = 100.0
) (
    input  logic [7:0] code,
    input  logic       sign,
    input  logic [6:0] trim,      // {sign, magnitude[5:0]}
    input  logic       cal,
    input  logic       half,
    input  logic       bal,
    input  logic       cmpck,
    input  real        ibias,     // A, sunk by the IP
    output logic       cmp,       // 1: VG above VG0
    output logic       bias_ok,
    output real        i_coil     // A, positive from COILA to COILB
);

    localparam real PI = 3.141592653589793;
    localparam int NBANDS = 7;

    // parameters, read from the file named by +khc_params=FILE
    real n_ratio, r4_ohm, ibias_nom, bias_ok_trip;
    real dac_w[8];
    real dac_leak;
    real vos_v, trim_w[6], trim_half_v;
    real lim_trip_a;
    real vdd_v, vbr_v, vg0_v;
    real pass_i_ref_a, pass_vg_ref_v, pass_n_ut_v;
    real gbw_hz, fc_max_hz;
    real coil_l_h, coil_r_ohm, switch_r_ohm;
    real noise_s[NBANDS];

    // state the testbench may set
    logic cmp_starved = 1'b0;     // the comparator's answer while bias_ok is low

    // The first NSTATIC names set the static transfer, the comparator and
    // BIAS_OK; the rest the loop and the noise. With +khc_dc the model holds
    // i_coil at its DC solution and needs only the static ones.
    localparam int NSTATIC = 22;
    localparam int NPARAMS = 40;
    string NAMES[NPARAMS] = '{
        "n_ratio", "r4_ohm", "ibias_nom", "bias_ok_trip",
        "dac_w0", "dac_w1", "dac_w2", "dac_w3", "dac_w4", "dac_w5", "dac_w6", "dac_w7",
        "dac_leak", "vos_v",
        "trim_w0", "trim_w1", "trim_w2", "trim_w3", "trim_w4", "trim_w5", "trim_half_v",
        "lim_trip_a",
        "vdd_v", "vbr_v", "vg0_v", "pass_i_ref_a", "pass_vg_ref_v", "pass_n_ut_v",
        "gbw_hz", "fc_max_hz", "coil_l_h", "coil_r_ohm", "switch_r_ohm",
        "noise_s0", "noise_s1", "noise_s2", "noise_s3", "noise_s4", "noise_s5", "noise_s6"};
    real value[NPARAMS];

    bit dc_only, quiet;
    int seed;
    logic ready = 1'b0;

    // read every parameter once; an unknown, repeated or missing one is fatal
    initial begin
        string fname, key, line, extra;
        real v;
        int fd, got, k, need;
        bit seen[NPARAMS];
        dc_only = $test$plusargs("khc_dc");
        quiet = $test$plusargs("khc_quiet");
        if (!$value$plusargs("khc_seed=%d", seed))
            seed = 1;
        if (!$value$plusargs("khc_params=%s", fname))
            $fatal(1, "khc_model: no +khc_params=FILE");
        fd = $fopen(fname, "r");
        if (fd == 0)
            $fatal(1, "khc_model: cannot read %s", fname);
        while ($fgets(line, fd)) begin
            got = $sscanf(line, "%s %f %s", key, v, extra);
            if (got < 1 || key.substr(0, 0) == "#")
                continue;
            if (got != 2)
                $fatal(1, "khc_model: %s: not a line 'name number': %s", fname, line);
            for (k = 0; k < NPARAMS; k++)
                if (NAMES[k] == key) break;
            if (k == NPARAMS)
                $fatal(1, "khc_model: %s: unknown parameter %s", fname, key);
            if (seen[k])
                $fatal(1, "khc_model: %s: %s given twice", fname, key);
            seen[k] = 1'b1;
            value[k] = v;
        end
        $fclose(fd);
        need = dc_only ? NSTATIC : NPARAMS;
        for (k = 0; k < need; k++)
            if (!seen[k])
                $fatal(1, "khc_model: %s lacks %s", fname, NAMES[k]);

        n_ratio = value[0];
        r4_ohm = value[1];
        ibias_nom = value[2];
        bias_ok_trip = value[3];
        for (k = 0; k < 8; k++)
            dac_w[k] = value[4 + k];
        dac_leak = value[12];
        vos_v = value[13];
        for (k = 0; k < 6; k++)
            trim_w[k] = value[14 + k];
        trim_half_v = value[20];
        lim_trip_a = value[21];
        vdd_v = value[22];
        vbr_v = value[23];
        vg0_v = value[24];
        pass_i_ref_a = value[25];
        pass_vg_ref_v = value[26];
        pass_n_ut_v = value[27];
        gbw_hz = value[28];
        fc_max_hz = value[29];
        coil_l_h = value[30];
        coil_r_ohm = value[31];
        switch_r_ohm = value[32];
        for (k = 0; k < NBANDS; k++)
            noise_s[k] = value[33 + k];
        ready = 1'b1;
    end

    // ---------------------------------------------------------------- static

    // DAC current into the replica, scaled by IBIAS
    function automatic real dac_current(logic [7:0] c);
        real sum = dac_leak;
        for (int k = 0; k < 8; k++)
            if (c[k]) sum += dac_w[k];
        return sum * ibias / ibias_nom;
    endfunction

    // input-referred trim correction: s*(M - HALF/2)*LSB; positive lowers VG
    function automatic real trim_correction(logic [6:0] t, logic h);
        real m = 0.0;
        for (int k = 0; k < 6; k++)
            if (t[k]) m += trim_w[k];
        if (h) m -= trim_half_v;
        return t[6] ? m : -m;
    endfunction

    // OTA offset left after the trim; positive drives VG up
    function automatic real v_res();
        return vos_v - trim_correction(trim, half);
    endfunction

    // pass current that the loop asks for: I = N * I_DAC + v_res / R4
    function automatic real demand();
        return n_ratio * dac_current(code) + v_res() / r4_ohm;
    endfunction

    // DC solution: the pass only sinks, so the magnitude clips at zero and
    // the limiter caps it; the sign is the bridge's. CAL freewheels to zero.
    function automatic real static_current();
        real mag;
        if (cal)
            return 0.0;
        mag = demand();
        if (mag < 0.0) mag = 0.0;
        if (mag > lim_trip_a) mag = lim_trip_a;
        return sign ? -mag : mag;
    endfunction

    always @(ibias or ready)
        bias_ok = ready && ibias > bias_ok_trip;

    // comparator: decides on CMPCK's rising edge, holds until the next
    initial cmp = 1'b0;
    always @(posedge cmpck)
        cmp <= bias_ok ? (v_res() > 0.0) : cmp_starved;

    // ------------------------------------------------------------------ loop
    //
    // The OTA integrates its input error:   dVG/dt = 2 pi GBW R4 (I_demand - I_pass)
    // The pass device, in weak inversion:   I = I_knee exp((VG - VG_knee) / (n UT))
    // and with a constant gm above I_knee, so the crossover
    //   fc = GBW R4 gm5 = GBW R4 I / (n UT)
    // follows the pass current up to fc_max. Below zero demand VG runs to
    // its rail and integrates back from there. The coil carries the pass
    // current while the bridge supply can drive it:
    //   L dI/dt <= VBR - (R_coil + 2 R_switch + R4) I
    // which sets the reversal, and freewheels through the two high
    // switches in CAL.

    real i_dc, i_demand;
    real gm_max, i_knee, vg_knee, vg_lim;
    real vg, i_state;
    real band[NBANDS], decay[NBANDS], amp[NBANDS];

    function automatic real pass_current(real vgate);
        if (vgate <= vg_knee)
            return i_knee * $exp((vgate - vg_knee) / pass_n_ut_v);
        return i_knee + gm_max * (vgate - vg_knee);
    endfunction

    function automatic real pass_gate(real i);
        if (i <= 0.0)
            return 0.0;
        if (i <= i_knee)
            return vg_knee + pass_n_ut_v * $ln(i / i_knee);
        return vg_knee + (i - i_knee) / gm_max;
    endfunction

    // unit normal deviate (Box-Muller) from the seeded generator
    function automatic real gauss();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        u2 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    // coil-current noise, added to the loop's demand: one first-order band
    // per decade from 1 Hz, each with the one-sided plateau noise_s[k]
    // (A^2/Hz) and corner 10^k Hz; through the loop at full scale their sum
    // follows the PSD of .noise there
    function automatic real noise_current();
        real sum = 0.0;
        if (quiet)
            return 0.0;
        for (int k = 0; k < NBANDS; k++) begin
            band[k] = band[k] * decay[k] + amp[k] * gauss();
            sum += band[k];
        end
        return sum;
    endfunction

    task automatic start_state();
        real dt, a, mag;
        dt = STEP_NS * 1e-9;
        gm_max = fc_max_hz / (gbw_hz * r4_ohm);
        i_knee = gm_max * pass_n_ut_v;
        vg_knee = pass_vg_ref_v + pass_n_ut_v * $ln(i_knee / pass_i_ref_a);
        vg_lim = pass_gate(lim_trip_a);
        // A band whose corner lies above the step's rate is white noise of
        // its plateau, so that the loop, which integrates over each step,
        // sees the same PSD at any STEP_NS; a sample of a faster band would
        // fold its whole power below the step's Nyquist frequency.
        for (int k = 0; k < NBANDS; k++) begin
            a = 2.0 * PI * (10.0 ** k);
            if (a * dt > 1.0) begin
                decay[k] = 0.0;
                amp[k] = $sqrt(noise_s[k] / (2.0 * dt));
            end else begin
                decay[k] = $exp(-a * dt);
                amp[k] = $sqrt(a * noise_s[k] / 4.0 * (1.0 - decay[k] * decay[k]));
            end
            band[k] = quiet ? 0.0 : amp[k] / $sqrt(1.0 - decay[k] * decay[k]) * gauss();
        end

        // start at the DC solution, as an operating point would
        mag = static_current();
        i_state = mag;
        if (mag < 0.0) mag = -mag;
        vg = cal ? vg0_v : pass_gate(mag);
    endtask

    task automatic loop_step();
        real dt, s, m, i_pass, i_drive;
        dt = STEP_NS * 1e-9;
        if (cal) begin
            // freewheel; BAL holds VG at VG0, where the loop resumes
            i_state = i_state * $exp(-dt * (coil_r_ohm + 2.0 * switch_r_ohm) / coil_l_h);
            vg = vg0_v;
            return;
        end
        s = sign ? -1.0 : 1.0;
        m = s * i_state;          // coil current along the bridge; < 0 after a reversal
        i_pass = m > 0.0 ? m : 0.0;
        if (i_pass > pass_current(vg)) i_pass = pass_current(vg);

        vg = vg + 2.0 * PI * gbw_hz * r4_ohm * (i_demand + noise_current() - i_pass) * dt;
        if (vg < 0.0) vg = 0.0;
        if (vg > vdd_v) vg = vdd_v;
        if (vg > vg_lim) vg = vg_lim;

        i_drive = m + dt * (vbr_v - (coil_r_ohm + 2.0 * switch_r_ohm + r4_ohm) * m) / coil_l_h;
        m = i_drive < pass_current(vg) ? i_drive : pass_current(vg);
        i_state = s * m;
    endtask

    always @(code or sign or trim or cal or half or ibias or ready)
        if (ready) begin
            i_dc = static_current();
            i_demand = demand();
        end

    initial begin
        wait (ready === 1'b1);
        if (!dc_only) begin
            start_state();
            forever begin
                #(STEP_NS);
                loop_step();
            end
        end
    end

    assign i_coil = dc_only ? i_dc : i_state;

endmodule
