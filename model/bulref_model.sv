// Bulref real-valued model of VREF

// Real arithmetic and delays make this a simulation model only; it does not synthesise.
`timescale 1ns / 1ps

module bulref_model #(
    // defaults are the fit of the typical corner (extracted core, 27 C, 3.3 V)

    // Q3 emitter-base voltage against temperature
    parameter real veb3_27_v                = 0.698568,     // VEB of Q3 at 27 C
    parameter real vg0_v                    = 1.10354,      // extrapolated to 0 K
    parameter real eta                      = 4.96476,      // curvature, XTI less the current's exponent

    // PTAT current, delta VBE over R1
    parameter real ptat_gain                = 1.01887,      // mirror and emitter ratio errors
    parameter real dvbe_offset_v            = -0.000348331, // constant error in delta VBE
    parameter real r_unit_27_ohm            = 1199.13,      // one res_high_po string unit at 27 C
    parameter real res_tc1_per_k            = 0.000413735,
    parameter real res_tc2_per_k2           = 8.57994e-07,
    parameter real r1_units                 = 22.0,
    parameter real base_units               = 181.0,        // string units below tap 0

    // supply sensitivity of the core
    parameter real core_supply_v_per_v      = 0.000303405,

    // buffer in unity gain
    parameter real buffer_offset_v          = 9.29399e-06,  // at 27 C and 1.2 V input
    parameter real buffer_offset_tc_v_per_k = -4.37337e-07,
    parameter real buffer_offset_cm_v_per_v = -3.12402e-05, // against the input level
    parameter real buffer_supply_v_per_v    = -0.000496191,
    parameter real buffer_rout_ohm          = 2.44384,

    // start-up
    // The threshold is a set value, not fitted; the delay counts from the supply crossing it.
    parameter real vdda_start_v             = 2.5,
    parameter real startup_delay_ns         = 18225.0,
    parameter real settle_tau_ns            = 5229.41,
    parameter real step_ns                  = 50.0          // envelope update while settling
) (
    input  real        vdda,    // analog supply, V
    input  real        temp,    // junction temperature, degC
    input  real        iload,   // current sourced from VREF, A
    input  logic [5:0] code,    // trim code from bulref_trim, code k selects tap k
    output real        vref     // V
);

    localparam real BOLTZMANN_J_PER_K = 1.380649e-23;
    localparam real CHARGE_C = 1.602176634e-19;
    localparam real T27_K = 300.15;
    localparam real VDDA_NOMINAL_V = 3.3;
    localparam real VIN_NOMINAL_V = 1.2;

    real vt_v, tk, dt_k;
    real veb3_v, r_unit_ohm, iptat_a, vtap_v, vstatic_v;
    real envelope;
    logic above;

    // static transfer
    always @* begin
        tk = temp + 273.15;
        dt_k = temp - 27.0;
        vt_v = BOLTZMANN_J_PER_K * tk / CHARGE_C;

        veb3_v = vg0_v - (vg0_v - veb3_27_v) * tk / T27_K - eta * vt_v * $ln(tk / T27_K);
        r_unit_ohm = r_unit_27_ohm * (1.0 + res_tc1_per_k * dt_k + res_tc2_per_k2 * dt_k * dt_k);
        iptat_a = (ptat_gain * vt_v * $ln(8.0) + dvbe_offset_v) / (r1_units * r_unit_ohm);
        vtap_v = veb3_v + iptat_a * r_unit_ohm * (base_units + real'(code))
                 + core_supply_v_per_v * (vdda - VDDA_NOMINAL_V);

        vstatic_v = vtap_v + buffer_offset_v + buffer_offset_tc_v_per_k * dt_k
                    + buffer_offset_cm_v_per_v * (vtap_v - VIN_NOMINAL_V)
                    + buffer_supply_v_per_v * (vdda - VDDA_NOMINAL_V)
                    - buffer_rout_ohm * iload;
    end

    assign above = vdda >= vdda_start_v;

    // start-up envelope
    // A dip below the threshold shorter than step_ns can be missed while settling.
    initial envelope = 0.0;

    always begin : startup
        real start_ns, age_ns;
        wait (above);
        start_ns = $realtime;
        envelope = 0.0;
        age_ns = 0.0;
        while (above && age_ns < startup_delay_ns + 30.0 * settle_tau_ns) begin
            #(step_ns);
            age_ns = $realtime - start_ns;
            if (age_ns > startup_delay_ns)
                envelope = 1.0 - $exp(-(age_ns - startup_delay_ns) / settle_tau_ns);
        end
        if (above) begin
            envelope = 1.0;
            wait (!above);
        end
        envelope = 0.0;
    end

    always @* vref = vstatic_v * envelope;

endmodule
