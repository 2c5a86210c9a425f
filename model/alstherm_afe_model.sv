`timescale 1ns / 1ps

// Real-number model of alstherm_afe, the bias, the rotating PNP core and the CDS modulator, cycle for
// cycle as the transistor macro. Every phase follows a clock edge by 10 ns, phase_gen's delay at typical: at
// the rising edge (with run high) fb opens and the comparator decides on the charge of C_int, and at
// the falling edge the bottom plates are sampled and the chosen capacitor transfers. The charge
// equations carry the OTA's finite gain and the charge that each transfer leaves for the next cycle,
// and each cycle can add seeded noise sized from .noise.
module alstherm_afe_model (
    input  logic       clk,
    input  logic       run,
    input  logic       int_rst,
    input  logic [5:0] sel_in,
    output logic       dv,
    output real        vint
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE = 1.602176634e-19;
    localparam real KELVIN = 273.15;
    localparam real PHASE_DELAY = 10.0;
    localparam real DECISION_DELAY = 20.0;
    localparam integer PARAMETERS = 31;

    // parameters, typical values at 25 C until a file replaces them
    real temperature_c = 25.0;
    real vcm_v = 0.822;
    real ota_offset_v = 0.0;
    real ota_gain = 3000.0;
    real comparator_offset_v = 2.0e-3;
    real cdv_f = 1.616e-12;
    real cbe_f = 101.0e-15;
    real cint_f = 606.0e-15;
    real csn_f = 10.0e-15;
    real rb_ohm = 258.5e3;
    real bias_dvbe_v = 41.6e-3;
    real bias_offset_v = 0.0;
    real beta_bias = 14.0;
    real mirror_ratio = 0.993;
    real unit_error[6] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    real beta_q1 = 13.0;
    real beta_q5 = 14.0;
    real emission = 1.0;
    real is_q1_a = 2.97e-17;
    real is_q5_a = 2.97e-17;
    // white per-cycle equivalents of the emitters' noise over a 4092-cycle reading, and the summing
    // node's change from the sampling edge to the end of phi2
    real noise_vbe_v = 0.0;
    real noise_dvbe_v = 0.0;
    real noise_sn_v = 0.0;
    // charge beyond the ideal transfer that a cycle adds after a dVBE or a VBE transfer, and in the
    // first counted cycle, from a short transient of the modulator
    real charge_after_dvbe_coulomb = 37.1e-18;
    real charge_after_vbe_coulomb = 20.5e-18;
    real charge_first_coulomb = -146.0e-18;

    integer seed = 1;
    bit noise_on = 1'b1;

    // state
    real charge = 0.0;
    bit phase1 = 1'b0;
    bit armed = 1'b0;
    bit after_reset = 1'b1;
    bit last_dvbe = 1'b0;
    logic [5:0] sel = 6'b000001;
    real e1_sampled;
    real e5_sampled;

    // physics
    function automatic real thermal_voltage();
        return BOLTZMANN * (temperature_c + KELVIN) / CHARGE;
    endfunction

    function automatic real bias_current();
        return (bias_dvbe_v + bias_offset_v) / rb_ohm * (beta_bias + 1.0) / beta_bias;
    endfunction

    function automatic real unit_current(input integer k);
        return mirror_ratio * (1.0 + unit_error[k]) * bias_current();
    endfunction

    function automatic real emitter_current(input logic [5:0] units);
        real total = 0.0;
        for (int k = 0; k < 6; k++)
            if (units[k] === 1'b1)
                total += unit_current(k);
        return total;
    endfunction

    function automatic real base_emitter(input real emitter, input real beta, input real saturation);
        if (emitter <= 0.0)
            return 0.0;
        return emission * thermal_voltage() * $ln(emitter * beta / (beta + 1.0) / saturation);
    endfunction

    function automatic real e1_volts(input logic [5:0] units);
        return base_emitter(emitter_current(units), beta_q1, is_q1_a);
    endfunction

    function automatic real e5_volts(input logic [5:0] units);
        return base_emitter(emitter_current(~units), beta_q5, is_q5_a);
    endfunction

    function automatic real vint_rest();
        return vcm_v + ota_offset_v;
    endfunction

    function automatic real summing_capacitance();
        return cdv_f + cbe_f + csn_f;
    endfunction

    // charge lost to the finite gain: the summing node sits Q/(C_int(1+A)) off its phi1 value
    function automatic real leak();
        return summing_capacitance() / (cint_f * (1.0 + ota_gain));
    endfunction

    // seeded noise
    function automatic real gaussian();
        real first, second;
        first = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        second = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    function automatic real noise(input real sigma);
        if (!noise_on || sigma == 0.0)
            return 0.0;
        return sigma * gaussian();
    endfunction

    // kT/C of the capacitor that transfers, at the sampling edge and at the end of phi2. The summing
    // node's noise from .noise already holds the switches' share of it, so this errs on the high side.
    function automatic real ktc_charge(input real capacitance);
        return noise($sqrt(2.0 * BOLTZMANN * (temperature_c + KELVIN) * capacitance));
    endfunction

    // parameters file
    // index of each name, and the value stored; -1 for a name the model does not hold
    function automatic integer set_parameter(input string name, input real value);
        if (name == "temperature_c") begin temperature_c = value; return 0; end
        else if (name == "vcm_v") begin vcm_v = value; return 1; end
        else if (name == "ota_offset_v") begin ota_offset_v = value; return 2; end
        else if (name == "ota_gain") begin ota_gain = value; return 3; end
        else if (name == "comparator_offset_v") begin comparator_offset_v = value; return 4; end
        else if (name == "cdv_f") begin cdv_f = value; return 5; end
        else if (name == "cbe_f") begin cbe_f = value; return 6; end
        else if (name == "cint_f") begin cint_f = value; return 7; end
        else if (name == "csn_f") begin csn_f = value; return 8; end
        else if (name == "rb_ohm") begin rb_ohm = value; return 9; end
        else if (name == "bias_dvbe_v") begin bias_dvbe_v = value; return 10; end
        else if (name == "bias_offset_v") begin bias_offset_v = value; return 11; end
        else if (name == "beta_bias") begin beta_bias = value; return 12; end
        else if (name == "mirror_ratio") begin mirror_ratio = value; return 13; end
        else if (name == "unit_error0") begin unit_error[0] = value; return 14; end
        else if (name == "unit_error1") begin unit_error[1] = value; return 15; end
        else if (name == "unit_error2") begin unit_error[2] = value; return 16; end
        else if (name == "unit_error3") begin unit_error[3] = value; return 17; end
        else if (name == "unit_error4") begin unit_error[4] = value; return 18; end
        else if (name == "unit_error5") begin unit_error[5] = value; return 19; end
        else if (name == "beta_q1") begin beta_q1 = value; return 20; end
        else if (name == "beta_q5") begin beta_q5 = value; return 21; end
        else if (name == "emission") begin emission = value; return 22; end
        else if (name == "is_q1_a") begin is_q1_a = value; return 23; end
        else if (name == "is_q5_a") begin is_q5_a = value; return 24; end
        else if (name == "noise_vbe_v") begin noise_vbe_v = value; return 25; end
        else if (name == "noise_dvbe_v") begin noise_dvbe_v = value; return 26; end
        else if (name == "noise_sn_v") begin noise_sn_v = value; return 27; end
        else if (name == "charge_after_dvbe_coulomb") begin charge_after_dvbe_coulomb = value; return 28; end
        else if (name == "charge_after_vbe_coulomb") begin charge_after_vbe_coulomb = value; return 29; end
        else if (name == "charge_first_coulomb") begin charge_first_coulomb = value; return 30; end
        return -1;
    endfunction

    function automatic string parameter_name(input integer index);
        string names[PARAMETERS] = '{
            "temperature_c", "vcm_v", "ota_offset_v", "ota_gain", "comparator_offset_v", "cdv_f",
            "cbe_f", "cint_f", "csn_f", "rb_ohm", "bias_dvbe_v", "bias_offset_v", "beta_bias",
            "mirror_ratio", "unit_error0", "unit_error1", "unit_error2", "unit_error3",
            "unit_error4", "unit_error5", "beta_q1", "beta_q5", "emission", "is_q1_a", "is_q5_a",
            "noise_vbe_v", "noise_dvbe_v", "noise_sn_v", "charge_after_dvbe_coulomb",
            "charge_after_vbe_coulomb", "charge_first_coulomb"};
        return names[index];
    endfunction

    task automatic read_parameters(input string path);
        integer file, found, line_number, index;
        string line, name, rest;
        real value;
        bit seen[PARAMETERS];
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "alstherm_afe_model: cannot open the parameters file %s", path);
        for (int k = 0; k < PARAMETERS; k++)
            seen[k] = 1'b0;
        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            found = $fgets(line, file);
            line_number++;
            if (found == 0 || line.len() == 0 || line.substr(0, 0) == "#" || line == "\n")
                continue;
            found = $sscanf(line, "%s %f %s", name, value, rest);
            if (found != 2)
                $fatal(1, "alstherm_afe_model: %s line %0d is not a name and a number: %s", path, line_number,
                       line.substr(0, line.len() - 2));
            index = set_parameter(name, value);
            if (index < 0)
                $fatal(1, "alstherm_afe_model: %s line %0d names no parameter: %s", path, line_number, name);
            seen[index] = 1'b1;
        end
        $fclose(file);
        for (int k = 0; k < PARAMETERS; k++)
            if (!seen[k])
                $fatal(1, "alstherm_afe_model: %s has no value for %s", path, parameter_name(k));
    endtask

    initial begin
        string path;
        integer value;
        if ($value$plusargs("afe_params=%s", path))
            read_parameters(path);
        if ($value$plusargs("afe_seed=%d", value))
            seed = value;
        if ($value$plusargs("afe_noise=%d", value))
            noise_on = (value != 0);
        dv = 1'b0;
        vint = vint_rest();
    end

    // C_int shorted while int_rst is high, and from power-up until the first int_rst
    always @(int_rst) begin
        if (int_rst === 1'b1)
            armed = 1'b1;
        if (int_rst === 1'b1 || !armed) begin
            charge = 0.0;
            if (!phase1)
                vint = vint_rest();
        end
    end

    // sel latches, transparent in phi1 and while run is low
    always @(sel_in or run or phase1)
        if (phase1 || run !== 1'b1)
            sel = sel_in;

    // phi1: fb opens, u closes, the comparator decides on C_int's charge
    always @(posedge clk) begin
        #(PHASE_DELAY);
        if (run === 1'b1) begin
            phase1 = 1'b1;
            vint = vint_rest();
            #(DECISION_DELAY - PHASE_DELAY);
            if (armed)
                dv = (charge / cint_f + comparator_offset_v > 0.0);
        end
    end

    // phi2: sampling edge, then the transfer chosen by the held dv
    always @(negedge clk) begin
        #(PHASE_DELAY);
        if (phase1)
            transfer();
    end

    always @(negedge run)
        if (phase1)
            transfer();

    // The emitters' noise is drawn once a cycle, so that a capacitor that stays on its emitter moves no
    // charge. VBE noise moves both emitters, and dVBE noise moves e1 alone.
    task automatic transfer();
        real vbe_noise, e1, e5, bottom_dv, bottom_be, moved, leftover;
        phase1 = 1'b0;
        vbe_noise = noise(noise_vbe_v);
        e5 = e5_volts(sel) + vbe_noise;
        e1 = e1_volts(sel) + vbe_noise - noise(noise_dvbe_v);
        e1_sampled = e1;
        e5_sampled = e5;

        // dVBE transfer: Cdv from e1 to e5, Cbe stays on e5; VBE transfer: Cbe from e5 to vss
        bottom_dv = dv ? e5 : e1;
        bottom_be = dv ? e5 : 0.0;
        moved = -cdv_f * (bottom_dv - e1) - cbe_f * (bottom_be - e5) + summing_capacitance() * noise(noise_sn_v)
                + ktc_charge(dv ? cdv_f : cbe_f);

        // Q' = (Q + moved + leftover) / (1 + leak). leftover is the charge beyond the ideal transfer that
        // the block run finds in a cycle after a dVBE or a VBE transfer, from the top-plate switches'
        // injection and the leakage of the summing node's junctions. The first counted cycle has its own,
        // which holds the reset switch's release.
        leftover = after_reset ? charge_first_coulomb : last_dvbe ? charge_after_dvbe_coulomb : charge_after_vbe_coulomb;
        charge = (charge + moved + leftover) / (1.0 + leak());
        last_dvbe = dv;
        after_reset = (int_rst === 1'b1 || !armed);

        if (after_reset)
            charge = 0.0;
        vint = vint_rest() + charge / cint_f * ota_gain / (1.0 + ota_gain);
    endtask

endmodule
