// khucoilbias real-number model

`timescale 1ns / 1ps

module khc_model (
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

    // parameters, read from the file named by +khc_params=FILE
    real n_ratio, r4_ohm, ibias_nom, bias_ok_trip;
    real dac_w[8];
    real dac_leak;
    real vos_v, trim_w[6], trim_half_v;
    real lim_trip_a;
    real gbw_hz, n_ut_v, fc_max_hz;
    real step_ns;

    // state the testbench may set
    logic cmp_starved = 1'b0;     // the comparator's answer while bias_ok is low

    localparam int NPARAMS = 26;
    string NAMES[NPARAMS] = '{
        "n_ratio", "r4_ohm", "ibias_nom", "bias_ok_trip",
        "dac_w0", "dac_w1", "dac_w2", "dac_w3", "dac_w4", "dac_w5", "dac_w6", "dac_w7",
        "dac_leak", "vos_v",
        "trim_w0", "trim_w1", "trim_w2", "trim_w3", "trim_w4", "trim_w5", "trim_half_v",
        "lim_trip_a", "gbw_hz", "n_ut_v", "fc_max_hz", "step_ns"};
    real value[NPARAMS];

    // read every parameter once; an unknown, repeated or missing one is fatal
    initial begin
        string fname, key;
        real v;
        int fd, got, k;
        bit seen[NPARAMS];
        if (!$value$plusargs("khc_params=%s", fname))
            $fatal(1, "khc_model: no +khc_params=FILE");
        fd = $fopen(fname, "r");
        if (fd == 0)
            $fatal(1, "khc_model: cannot read %s", fname);
        while (!$feof(fd)) begin
            got = $fscanf(fd, "%s %f\n", key, v);
            if (got != 2 || key.substr(0, 0) == "#")
                continue;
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
        for (k = 0; k < NPARAMS; k++)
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
        gbw_hz = value[22];
        n_ut_v = value[23];
        fc_max_hz = value[24];
        step_ns = value[25];
    end

    // DAC current into the replica, scaled by IBIAS; forced to zero in CAL
    function automatic real dac_current(logic [7:0] c);
        real sum = dac_leak;
        for (int k = 0; k < 8; k++)
            if (c[k]) sum += dac_w[k];
        return sum * ibias / ibias_nom;
    endfunction

    // input-referred trim correction; positive lowers VG
    function automatic real trim_correction(logic [6:0] t, logic h);
        real m = 0.0;
        for (int k = 0; k < 6; k++)
            if (t[k]) m += trim_w[k];
        if (h) m -= trim_half_v;
        return t[6] ? m : -m;
    endfunction

    real v_res;
    always @* v_res = vos_v - trim_correction(trim, half);

    always @* bias_ok = ibias > bias_ok_trip;

    // comparator: decides on CMPCK's rising edge, holds until the next
    always @(posedge cmpck)
        cmp <= bias_ok ? (v_res > 0.0) : cmp_starved;

    // coil-current magnitude that the loop holds: the pass device only
    // sinks, so a negative residual clips at zero; the limiter caps it
    real i_target;
    always @* begin
        real mag;
        mag = cal ? 0.0 : n_ratio * dac_current(code) + v_res / r4_ohm;
        if (mag < 0.0) mag = 0.0;
        if (mag > lim_trip_a) mag = lim_trip_a;
        i_target = sign ? -mag : mag;
    end

    // the loop's crossover follows the pass current (weak inversion,
    // gm5 = I / (n UT)), up to its full-scale value
    real i_state = 0.0;
    initial begin
        #1;
        forever begin
            real fc, a;
            fc = gbw_hz * r4_ohm * (i_state < 0.0 ? -i_state : i_state) / n_ut_v;
            if (fc < 1.0) fc = 1.0;
            if (fc > fc_max_hz) fc = fc_max_hz;
            a = 2.0 * 3.141592653589793 * fc * step_ns * 1e-9;
            if (a > 1.0) a = 1.0;
            i_state = i_state + a * (i_target - i_state);
            #(step_ns);
        end
    end
    assign i_coil = i_state;

endmodule
