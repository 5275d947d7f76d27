// ------------------------------------------------------------------
// lpf_model_tb.sv   tone testbench of the ladder model
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module lpf_model_tb;

`include "params.svh"

    localparam real PI      = 3.14159265358979323846;
    localparam real HALF_NS = T_CLOCK * 1e9 / 2;
    localparam real LEAD_NS = 1.0;

    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    real  vin   = VCM;
    real  vout;
    logic valid;

    real    freq, amplitude, release_ns, vsig;
    int     tone, index, to_record, line_number;
    int     plan_file, out_file;
    string  plan_path, out_path, line, extra;

    // ------------------------------------------------------------------
    // Model
    // ------------------------------------------------------------------

    lpf_model #(
        .T_CLOCK     (T_CLOCK),      .T_ON        (T_ON),         .VDD         (VDD),
        .VVG         (VVG),          .VL1         (VL1),          .VL2         (VL2),
        .VCM         (VCM),          .R_SOURCE    (R_SOURCE),     .X0          (X0),
        .N_C1        (N_C1),         .N_D1        (N_D1),         .N_K12       (N_K12),
        .N_C2        (N_C2),         .N_K21       (N_K21),        .N_K23       (N_K23),
        .CL_C1       (CL_C1),        .CL_D1       (CL_D1),        .CL_K12      (CL_K12),
        .CL_C2       (CL_C2),        .CL_K21      (CL_K21),       .CL_K23      (CL_K23),
        .C_CIN       (C_CIN),        .C_C3        (C_C3),         .C_D3        (C_D3),
        .C_K32       (C_K32),        .CP_J1       (CP_J1),        .CP_J2       (CP_J2),
        .CP_J3       (CP_J3),        .MOS_C0      (MOS_C0),       .MOS_C1      (MOS_C1),
        .MOS_C2      (MOS_C2),       .MOS_C3      (MOS_C3),
        .OTA1_GAIN   (OTA1_GAIN),    .OTA1_OFFSET (OTA1_OFFSET),  .OTA1_VMIN   (OTA1_VMIN),
        .OTA1_VMAX   (OTA1_VMAX),    .OTA1_LEVEL  (OTA1_LEVEL),   .OTA1_FU     (OTA1_FU),
        .OTA1_SR_RISE(OTA1_SR_RISE), .OTA1_SR_FALL(OTA1_SR_FALL),
        .OTA1_TAIL_RISE(OTA1_TAIL_RISE), .OTA1_TAIL_FALL(OTA1_TAIL_FALL),
        .OTA2_GAIN   (OTA2_GAIN),    .OTA2_OFFSET (OTA2_OFFSET),  .OTA2_VMIN   (OTA2_VMIN),
        .OTA2_VMAX   (OTA2_VMAX),    .OTA2_LEVEL  (OTA2_LEVEL),   .OTA2_FU     (OTA2_FU),
        .OTA2_SR_RISE(OTA2_SR_RISE), .OTA2_SR_FALL(OTA2_SR_FALL),
        .OTA2_TAIL_RISE(OTA2_TAIL_RISE), .OTA2_TAIL_FALL(OTA2_TAIL_FALL),
        .OTA3_GAIN   (OTA3_GAIN),    .OTA3_OFFSET (OTA3_OFFSET),  .OTA3_VMIN   (OTA3_VMIN),
        .OTA3_VMAX   (OTA3_VMAX),    .OTA3_LEVEL  (OTA3_LEVEL),   .OTA3_FU     (OTA3_FU),
        .OTA3_SR_RISE(OTA3_SR_RISE), .OTA3_SR_FALL(OTA3_SR_FALL),
        .OTA3_TAIL_RISE(OTA3_TAIL_RISE), .OTA3_TAIL_FALL(OTA3_TAIL_FALL),
        .TG_GN       (TG_GN),        .TG_VN       (TG_VN),        .TG_GP       (TG_GP),
        .TG_VP       (TG_VP)
    ) dut (
        .clk  (clk),
        .rst_n(rst_n),
        .vin  (vin),
        .vout (vout),
        .valid(valid)
    );

    // ------------------------------------------------------------------
    // Clock and signal
    // ------------------------------------------------------------------

    // vin takes its value at the coming edge LEAD_NS ahead of that edge,
    // and rst_n changes at the same moment, clear of both clock edges.
    task automatic half_period(input logic reset_line);
        #(HALF_NS - LEAD_NS);
        if (reset_line && !rst_n) release_ns = $realtime;
        rst_n = reset_line;
        if (reset_line)
            vin = VCM + amplitude * $sin(2 * PI * freq * ($realtime + LEAD_NS - release_ns) * 1e-9);
        else
            vin = VCM;
        #(LEAD_NS);
        clk = ~clk;
    endtask

    function automatic bit finite(input real value);
        return value == value && value - value == 0.0;
    endfunction

    // ------------------------------------------------------------------
    // Record
    // ------------------------------------------------------------------

    always @(negedge clk) begin
        vsig = vin;
        if (to_record > 0) begin
            #(LEAD_NS);
            if (valid === 1'bx)
                $fatal(1, "lpf_model_tb: valid unknown at tone %0d sample %0d", tone, index);
            if (valid !== 1'b1)
                $fatal(1, "lpf_model_tb: valid low at tone %0d sample %0d", tone, index);
            if (!finite(vout))
                $fatal(1, "lpf_model_tb: vout not finite at tone %0d sample %0d", tone, index);
            $fdisplay(out_file, "%0d %0d %.15e %.15e", tone, index, vsig, vout);
            index++;
            to_record--;
        end
    end

    // ------------------------------------------------------------------
    // Plan
    // ------------------------------------------------------------------

    initial begin : plan
        int settle_clocks, record_clocks;
        to_record = 0;

        if (!$value$plusargs("plan=%s", plan_path)) $fatal(1, "lpf_model_tb: no +plan=FILE");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "lpf_model_tb: no +out=FILE");
        plan_file = $fopen(plan_path, "r");
        if (plan_file == 0) $fatal(1, "lpf_model_tb: cannot read plan %s", plan_path);
        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "lpf_model_tb: cannot write %s", out_path);

        // reset test
        #(LEAD_NS);
        if (valid !== 1'bx) $fatal(1, "lpf_model_tb: valid is %b before the first reset", valid);

        $fdisplay(out_file, "tone index vsig vout");
        tone = 0;
        line_number = 0;
        while ($fgets(line, plan_file) > 0) begin
            line_number++;
            if ($sscanf(line, "%s", extra) < 1) continue;
            if ($sscanf(line, "%f %f %d %d %s", freq, amplitude, settle_clocks, record_clocks,
                        extra) != 4 || !(freq > 0) || settle_clocks < 1 || record_clocks < 1)
                $fatal(1, "lpf_model_tb: plan line %0d garbled: %s", line_number, line);

            repeat (4) half_period(1'b0);
            repeat (2 * settle_clocks) half_period(1'b1);
            index = 0;
            to_record = record_clocks;
            repeat (2 * record_clocks) half_period(1'b1);
            wait (to_record == 0);
            tone++;
        end

        if (tone == 0) $fatal(1, "lpf_model_tb: plan %s holds no tone", plan_path);
        $fclose(out_file);
        $finish;
    end

endmodule
