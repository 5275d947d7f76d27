// ------------------------------------------------------------------
// lpf_model.sv   real-number model of the filter ladder
// ------------------------------------------------------------------

module lpf_model #(
    // timing, references and source
    parameter real T_CLOCK      = 7.8125e-6,
    parameter real T_ON         = T_CLOCK / 2 - 30e-9,
    parameter real VDD          = 1.8,
    parameter real VVG          = 0.2,
    parameter real VL1          = 1.37,
    parameter real VL2          = 1.37,
    parameter real VCM          = 0.9,
    parameter real R_SOURCE     = 600.0,
    parameter real X0           = VL1 - VVG,

    // MOS unit counts
    parameter real N_C1         = 236.0,
    parameter real N_D1         = 34.0,
    parameter real N_K12        = 31.0,
    parameter real N_C2         = 240.0,
    parameter real N_K21        = 38.0,
    parameter real N_K23        = 30.0,

    // linear capacitance in parallel with the MOS units (extracted wiring)
    parameter real CL_C1        = 0.0,
    parameter real CL_D1        = 0.0,
    parameter real CL_K12       = 0.0,
    parameter real CL_C2        = 0.0,
    parameter real CL_K21       = 0.0,
    parameter real CL_K23       = 0.0,

    // MIM capacitors
    parameter real C_CIN        = 74 * 102.2e-15,
    parameter real C_C3         = 201 * 102.2e-15,
    parameter real C_D3         = 29 * 102.2e-15,
    parameter real C_K32        = 34 * 102.2e-15,

    // junction capacitance to ground
    parameter real CP_J1        = 0.0,
    parameter real CP_J2        = 0.0,
    parameter real CP_J3        = 0.0,

    // MOS unit C(V)
    parameter real MOS_C0       = 486e-15,
    parameter real MOS_C1       = 0.0,
    parameter real MOS_C2       = 0.0,
    parameter real MOS_C3       = 0.0,

    // OTAs
    parameter real OTA1_GAIN    = 1e9,
    parameter real OTA1_OFFSET  = 0.0,
    parameter real OTA1_VMIN    = 0.0,
    parameter real OTA1_VMAX    = 1.8,
    parameter real OTA1_LEVEL   = VL1,
    parameter real OTA1_FU      = 1e12,
    parameter real OTA1_SR_RISE = 1e12,
    parameter real OTA1_SR_FALL = 1e12,
    parameter real OTA1_TAIL_RISE = 0.0,
    parameter real OTA1_TAIL_FALL = 0.0,

    parameter real OTA2_GAIN    = 1e9,
    parameter real OTA2_OFFSET  = 0.0,
    parameter real OTA2_VMIN    = 0.0,
    parameter real OTA2_VMAX    = 1.8,
    parameter real OTA2_LEVEL   = VL2,
    parameter real OTA2_FU      = 1e12,
    parameter real OTA2_SR_RISE = 1e12,
    parameter real OTA2_SR_FALL = 1e12,
    parameter real OTA2_TAIL_RISE = 0.0,
    parameter real OTA2_TAIL_FALL = 0.0,

    parameter real OTA3_GAIN    = 1e9,
    parameter real OTA3_OFFSET  = 0.0,
    parameter real OTA3_VMIN    = 0.0,
    parameter real OTA3_VMAX    = 1.8,
    parameter real OTA3_LEVEL   = VCM,
    parameter real OTA3_FU      = 1e12,
    parameter real OTA3_SR_RISE = 1e12,
    parameter real OTA3_SR_FALL = 1e12,
    parameter real OTA3_TAIL_RISE = 0.0,
    parameter real OTA3_TAIL_FALL = 0.0,

    // transmission gate, NMOS and PMOS in triode
    parameter real TG_GN        = 1e12,
    parameter real TG_VN        = 0.0,
    parameter real TG_GP        = 1e12,
    parameter real TG_VP        = 0.0
) (
    input  logic clk,
    input  logic rst_n,
    input  real  vin,
    output real  vout,
    output logic valid
);

    // ------------------------------------------------------------------
    // Solver settings
    // ------------------------------------------------------------------

    localparam real PI            = 3.14159265358979323846;
    localparam int  NEWTON_LIMIT  = 100;
    localparam real SECANT_STEP_V = 1e-6;
    localparam real TOLERANCE_V   = 1e-9;
    localparam real CLAMP_MARGIN  = 1e-9;   // of the half range, keeps the atanh finite
    localparam bit  RUN           = 1'b1;
    localparam bit  HOLD          = 1'b0;

    // ------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------

    real v1, v2, v3;
    real vj1, vj2, vj3;
    real qc1, qc2, qc3;
    real cin_top, k12_gate, k23_gate;

    real gain_mid   [1:3];
    real offset     [1:3];
    real vmid       [1:3];
    real vhalf      [1:3];
    real fu         [1:3];
    real sr_rise    [1:3];
    real sr_fall    [1:3];
    real tail_rise  [1:3];
    real tail_fall  [1:3];
    real tau_run    [1:3];
    real tau_hold   [1:3];
    real cap_run    [1:3];
    real cap_hold   [1:3];
    real slope_run  [1:3];
    real slope_hold [1:3];

    // ------------------------------------------------------------------
    // MOS unit and switch
    // ------------------------------------------------------------------

    function real unit_charge(input real x);
        real d;
        d = x - X0;
        return d * (MOS_C0 + d * (MOS_C1 / 2 + d * (MOS_C2 / 3 + d * MOS_C3 / 4)));
    endfunction

    function real unit_capacitance(input real x);
        real d;
        d = x - X0;
        return MOS_C0 + d * (MOS_C1 + d * (MOS_C2 + d * MOS_C3));
    endfunction

    // A MOS capacitor is its units and the wiring in parallel with them. The
    // wiring is linear, so the charge mirror leaves a residue in proportion to
    // the linear share, which differs from one capacitor to the next.
    function real mos_charge(input real units, input real linear, input real x);
        return units * unit_charge(x) + linear * (x - X0);
    endfunction

    function real mos_capacitance(input real units, input real linear, input real x);
        return units * unit_capacitance(x) + linear;
    endfunction

    // each side conducts in proportion to its own gate overdrive
    function real switch_resistance(input real v);
        real conductance;
        conductance = TG_GN * ((VDD - TG_VN - v) > 0 ? (VDD - TG_VN - v) : 0.0)
                    + TG_GP * ((v - TG_VP) > 0 ? (v - TG_VP) : 0.0);
        if (conductance <= 0) $fatal(1, "lpf_model: switch is off at %g V", v);
        return 1.0 / conductance;
    endfunction

    // ------------------------------------------------------------------
    // Junction charge at the end of a phase
    // ------------------------------------------------------------------

    // A unit's channel holds -q(gate - channel) and a MIM bottom plate
    // -C (top - bottom). K21 and K32 read the held outputs v2 and v3 as they
    // stand at the end of the same phase.
    function real end_charge(input int junction, input bit integrating, input real v,
                             input real vj);
        case (junction)
            1: if (integrating)
                   return -mos_charge(N_C1, CL_C1, v - vj) - mos_charge(N_D1, CL_D1, v - vj)
                          - mos_charge(N_K21, CL_K21, v2 - vj)
                          - C_CIN * (VCM - vj);
               else
                   return -mos_charge(N_C1, CL_C1, v - vj);
            2: if (integrating)
                   return -mos_charge(N_C2, CL_C2, v - vj) - mos_charge(N_K12, CL_K12, VL1 - vj)
                          - C_K32 * (v3 - vj);
               else
                   return -mos_charge(N_C2, CL_C2, v - vj);
            default:
               if (integrating)
                   return -(C_C3 + C_D3) * (v - vj) - mos_charge(N_K23, CL_K23, VL2 - vj);
               else
                   return -C_C3 * (v - vj);
        endcase
    endfunction

    // ------------------------------------------------------------------
    // OTA static transfer
    // ------------------------------------------------------------------

    function real static_junction(input int ota, input real v);
        real ratio;
        ratio = (v - vmid[ota]) / vhalf[ota];
        if (!(ratio > -1.0 && ratio < 1.0))
            $fatal(1, "lpf_model: OTA %0d output %g V outside its range", ota, v);
        return VVG - offset[ota] - vhalf[ota] / gain_mid[ota] * $atanh(ratio);
    endfunction

    // ------------------------------------------------------------------
    // Final output and junction
    // ------------------------------------------------------------------

    // The end charge falls as the output rises, so every iterate narrows a
    // bracket and a step that leaves it is replaced by bisection. A charge
    // that no output in range can hold ends on the clamp. The first slope is
    // the operating point's, later ones are secants over steps above
    // SECANT_STEP_V, which keeps the solves to one or two charge sums.
    function real target_output(input int junction, input bit integrating, input real charge,
                                input real guess);
        real low, high, v, miss, slope, last_v, last_miss, step;
        low   = vmid[junction] - vhalf[junction] * (1 - CLAMP_MARGIN);
        high  = vmid[junction] + vhalf[junction] * (1 - CLAMP_MARGIN);
        v     = guess < low ? low : guess > high ? high : guess;
        slope = integrating ? slope_run[junction] : slope_hold[junction];

        for (int i = 0; i < NEWTON_LIMIT; i++) begin
            miss = end_charge(junction, integrating, v, static_junction(junction, v)) - charge;
            if (miss > 0) low = v;
            else high = v;
            if (i > 0 && (v - last_v > SECANT_STEP_V || last_v - v > SECANT_STEP_V))
                slope = (miss - last_miss) / (v - last_v);

            step = -miss / slope;
            if (slope < 0 && step < TOLERANCE_V && step > -TOLERANCE_V) return v + step;
            if (!(slope < 0 && v + step > low && v + step < high)) begin
                step = (low + high) / 2 - v;
                if (step < TOLERANCE_V && step > -TOLERANCE_V) return v + step;
            end
            last_v    = v;
            last_miss = miss;
            v         = v + step;
        end
        $fatal(1, "lpf_model: OTA %0d output not found in %0d steps", junction, NEWTON_LIMIT);
    endfunction

    function real junction_from_charge(input int junction, input bit integrating, input real v,
                                       input real charge, input real guess);
        real vj, miss, slope, last_vj, last_miss, step;
        vj    = guess;
        slope = integrating ? cap_run[junction] : cap_hold[junction];

        for (int i = 0; i < NEWTON_LIMIT; i++) begin
            miss = end_charge(junction, integrating, v, vj) - charge;
            if (i > 0 && (vj - last_vj > SECANT_STEP_V || last_vj - vj > SECANT_STEP_V))
                slope = (miss - last_miss) / (vj - last_vj);
            if (!(slope > 0))
                $fatal(1, "lpf_model: junction %0d capacitance %g F", junction, slope);

            step = -miss / slope;
            if (step < TOLERANCE_V && step > -TOLERANCE_V) return vj + step;
            last_vj   = vj;
            last_miss = miss;
            vj        = vj + step;
        end
        $fatal(1, "lpf_model: junction %0d voltage not found in %0d steps", junction, NEWTON_LIMIT);
    endfunction

    // ------------------------------------------------------------------
    // Settling and sampling
    // ------------------------------------------------------------------

    function real settle(input int ota, input real start, input real target, input real tau);
        real change, size, direction, rate, slewing;
        change    = target - start;
        size      = change < 0 ? -change : change;
        direction = change < 0 ? -1.0 : 1.0;
        rate      = change < 0 ? sr_fall[ota] : sr_rise[ota];

        if (size / tau <= rate) return target - change * $exp(-T_ON / tau);

        slewing = size / rate - tau;
        if (slewing >= T_ON) return start + direction * rate * T_ON;
        return target - direction * rate * tau * $exp(-(T_ON - slewing) / tau);
    endfunction

    // In the integrating phase the last part of a step settles with the
    // tail time constant of the OTA's own pulse response, where that is
    // slower than the loop's crossover, and it differs by direction.
    function real settle_run(input int ota, input real start, input real target);
        real tail;
        tail = target < start ? tail_fall[ota] : tail_rise[ota];
        return settle(ota, start, target, tail > tau_run[ota] ? tail : tau_run[ota]);
    endfunction

    // CIN's top starts each phase 1 from VCM.
    function real sampled_top(input real v);
        real tau;
        tau = (R_SOURCE + switch_resistance(v) + switch_resistance(VVG)) * C_CIN;
        if (!(tau > 0)) return v;
        return v + (VCM - v) * $exp(-T_ON / tau);
    endfunction

    // ------------------------------------------------------------------
    // Operating point
    // ------------------------------------------------------------------

    // Junction capacitances at the levels, in the order feedback, other,
    // switched. D1 and D3 tie the output to the junction in phase 2, so they
    // count as feedback there. The parasitic CP_J enters BETA only.
    task operating_point(input int junction, input bit integrating, input real feedback,
                         input real other, input real switched, input real parasitic);
        real tau, total;
        total = feedback + other;
        tau = (total + parasitic) / (2 * PI * feedback * fu[junction])
              + 2 * switch_resistance(VVG) * switched;

        if (integrating) begin
            tau_run[junction]   = tau;
            cap_run[junction]   = total;
            slope_run[junction] = -(feedback + total / gain_mid[junction]);
        end
        else begin
            tau_hold[junction]   = tau;
            cap_hold[junction]   = total;
            slope_hold[junction] = -(feedback + total / gain_mid[junction]);
        end
    endtask

    initial begin : constants
        real c1, d1, k12, c2, k21, k23;

        gain_mid = '{OTA1_GAIN, OTA2_GAIN, OTA3_GAIN};
        offset   = '{OTA1_OFFSET, OTA2_OFFSET, OTA3_OFFSET};
        vmid     = '{(OTA1_VMAX + OTA1_VMIN) / 2, (OTA2_VMAX + OTA2_VMIN) / 2,
                     (OTA3_VMAX + OTA3_VMIN) / 2};
        vhalf    = '{(OTA1_VMAX - OTA1_VMIN) / 2, (OTA2_VMAX - OTA2_VMIN) / 2,
                     (OTA3_VMAX - OTA3_VMIN) / 2};
        fu       = '{OTA1_FU, OTA2_FU, OTA3_FU};
        sr_rise  = '{OTA1_SR_RISE, OTA2_SR_RISE, OTA3_SR_RISE};
        sr_fall  = '{OTA1_SR_FALL, OTA2_SR_FALL, OTA3_SR_FALL};
        tail_rise = '{OTA1_TAIL_RISE, OTA2_TAIL_RISE, OTA3_TAIL_RISE};
        tail_fall = '{OTA1_TAIL_FALL, OTA2_TAIL_FALL, OTA3_TAIL_FALL};

        for (int ota = 1; ota <= 3; ota++) begin
            real level, ratio;
            level = ota == 1 ? OTA1_LEVEL : ota == 2 ? OTA2_LEVEL : OTA3_LEVEL;
            ratio = (level - vmid[ota]) / vhalf[ota];
            if (!(vhalf[ota] > 0 && ratio > -1 && ratio < 1 && gain_mid[ota] > 0
                  && fu[ota] > 0 && sr_rise[ota] > 0 && sr_fall[ota] > 0))
                $fatal(1, "lpf_model: OTA %0d parameters out of range", ota);
            gain_mid[ota] = gain_mid[ota] / (1 - ratio ** 2);
        end

        c1  = mos_capacitance(N_C1, CL_C1, VL1 - VVG);
        d1  = mos_capacitance(N_D1, CL_D1, VL1 - VVG);
        k12 = mos_capacitance(N_K12, CL_K12, VL1 - VVG);
        c2  = mos_capacitance(N_C2, CL_C2, VL2 - VVG);
        k21 = mos_capacitance(N_K21, CL_K21, VL2 - VVG);
        k23 = mos_capacitance(N_K23, CL_K23, VL2 - VVG);
        if (!(c1 > 0 && d1 > 0 && k12 > 0 && c2 > 0 && k21 > 0 && k23 > 0 && T_ON > 0))
            $fatal(1, "lpf_model: unit capacitance or T_ON not positive");

        operating_point(1, RUN,  c1 + d1, k21 + C_CIN, d1 + k21 + C_CIN, CP_J1);
        operating_point(2, RUN,  c2, k12 + C_K32, k12 + C_K32, CP_J2);
        operating_point(3, RUN,  C_C3 + C_D3, k23, k23 + C_D3, CP_J3);
        operating_point(1, HOLD, c1, 0.0, 0.0, CP_J1);
        operating_point(2, HOLD, c2, 0.0, 0.0, CP_J2);
        operating_point(3, HOLD, C_C3, 0.0, 0.0, CP_J3);
    end

    // ------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------

    // The stored charges are those of the levels, zero for units at X0.
    task reset_levels;
        v1  = VL1;
        v2  = VL2;
        v3  = VCM;
        vj1 = VVG;
        vj2 = VVG;
        vj3 = VVG;
        qc1 = -mos_charge(N_C1, CL_C1, VL1 - VVG);
        qc2 = -mos_charge(N_C2, CL_C2, VL2 - VVG);
        qc3 = -C_C3 * (VCM - VVG);
        cin_top  = VCM;
        k12_gate = VL1;
        k23_gate = VL2;
        vout  <= VCM;
        valid <= 1'b0;
    endtask

    // ------------------------------------------------------------------
    // End of phase 1: J2 integrates, J1 and J3 hold
    // ------------------------------------------------------------------

    // Plates reset to VL1, VL2, VCM or VVG are taken as settled.
    always @(negedge clk) begin : phase_1
        real charge;
        if (!rst_n) reset_levels();
        else if (valid !== 1'bx) begin
            v1  = settle(1, v1, target_output(1, HOLD, qc1, v1), tau_hold[1]);
            vj1 = junction_from_charge(1, HOLD, v1, qc1, vj1);
            v3  = settle(3, v3, target_output(3, HOLD, qc3, v3), tau_hold[3]);
            vj3 = junction_from_charge(3, HOLD, v3, qc3, vj3);

            charge = qc2 - mos_charge(N_K12, CL_K12, k12_gate - VVG) - C_K32 * (VCM - VVG);
            v2  = settle_run(2, v2, target_output(2, RUN, charge, v2));
            vj2 = junction_from_charge(2, RUN, v2, charge, vj2);
            qc2 = -mos_charge(N_C2, CL_C2, v2 - vj2);

            k23_gate = v2;
            cin_top  = sampled_top(vin);
            vout  <= v3;
            valid <= 1'b1;
        end
    end

    // ------------------------------------------------------------------
    // End of phase 2: J1 and J3 integrate, J2 holds
    // ------------------------------------------------------------------

    always @(posedge clk) begin : phase_2
        real charge;
        if (!rst_n) reset_levels();
        else if (valid !== 1'bx) begin
            v2  = settle(2, v2, target_output(2, HOLD, qc2, v2), tau_hold[2]);
            vj2 = junction_from_charge(2, HOLD, v2, qc2, vj2);

            charge = qc1 - mos_charge(N_D1, CL_D1, VL1 - VVG) - mos_charge(N_K21, CL_K21, VL2 - VVG)
                     - C_CIN * (cin_top - VVG);
            v1  = settle_run(1, v1, target_output(1, RUN, charge, v1));
            vj1 = junction_from_charge(1, RUN, v1, charge, vj1);
            qc1 = -mos_charge(N_C1, CL_C1, v1 - vj1);

            charge = qc3 - mos_charge(N_K23, CL_K23, k23_gate - VVG) - C_D3 * (VCM - VVG);
            v3  = settle_run(3, v3, target_output(3, RUN, charge, v3));
            vj3 = junction_from_charge(3, RUN, v3, charge, vj3);
            qc3 = -C_C3 * (v3 - vj3);

            k12_gate = v1;
        end
    end

endmodule
