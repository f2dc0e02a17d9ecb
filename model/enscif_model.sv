// Enscif loop model

module enscif_model;
  import enscif_model_pkg::*;

  // Non-overlap gap taken off each half period
  localparam real GAP = 2e-9;

  real param[string];
  string params_path;
  string bits_path;
  string states_path;
  int bits_file;
  int states_file;
  int cycles;
  int seed;
  int noise_on;
  real dc;
  real amplitude;
  real frequency;
  bit is_sine;

  real fclk;
  real vref;
  real a1;
  real k;
  real window;
  real kt;
  gauss_source noise;
  sc_integrator int1;
  sc_integrator int2;

  real x;
  real vin;
  real vdac;
  real vdac_last;
  real v1;
  real noise_ff;
  real noise_12;
  real noise_s1;
  int y;

  function automatic real ktc(real capacitance);
    // 4kT/C: both sides and both phases
    return noise_on != 0 ? noise.normal($sqrt(4.0 * kt / capacitance)) : 0.0;
  endfunction

  initial begin
    // Read the plusargs
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "enscif_model: +params=FILE is required");
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "enscif_model: +bits=FILE is required");
    if (!$value$plusargs("cycles=%d", cycles) || cycles < 1)
      $fatal(1, "enscif_model: +cycles=N with N >= 1 is required");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("noise=%d", noise_on)) noise_on = 1;
    is_sine = $value$plusargs("amplitude=%f", amplitude) != 0;
    if (is_sine != ($value$plusargs("frequency=%f", frequency) != 0))
      $fatal(1, "enscif_model: a sine needs both +amplitude=FS and +frequency=HZ");
    if (is_sine == ($value$plusargs("dc=%f", dc) != 0))
      $fatal(1, "enscif_model: give either +dc=FS or +amplitude=FS with +frequency=HZ");

    read_params(params_path, param);

    // Check the ranges that the equations need
    foreach (PARAM_NAMES[index]) begin
      automatic string name = PARAM_NAMES[index];
      if (name == "mode") begin
        if (param[name] != 0.0 && param[name] != 1.0) $fatal(1, "enscif_model: mode must be 0 or 1, not %g", param[name]);
      end else if (name == "cp1" || name == "cp2" || name == "ota1_psd" || name == "ota2_psd" ||
                   name == "ota1_kf" || name == "ota2_kf") begin
        if (param[name] < 0.0) $fatal(1, "enscif_model: '%s' must not be negative, not %g", name, param[name]);
      end else if (name != "ota1_c3" && name != "ota2_c3" && name != "comp_vos") begin
        if (!(param[name] > 0.0)) $fatal(1, "enscif_model: '%s' must be positive, not %g", name, param[name]);
      end
    end

    // Set up the loop
    fclk = param["fclk"];
    vref = param["vref"];
    a1 = param["cs1"] / param["ci1"];
    k = param["cff"] / param["ci2"];
    window = 0.5 / fclk - GAP;
    kt = BOLTZMANN * param["temp"];
    if (window <= 0.0) $fatal(1, "enscif_model: fclk %g leaves no settling time", fclk);

    noise = null;
    if (noise_on != 0) noise = new(longint'(seed));
    int1 = new(param["ci1"], param["cp1"], param["ota1_a0"], param["ota1_c3"], param["ota1_gbw"],
               param["ota1_sr"], param["ota1_psd"], param["ota1_kf"], fclk, noise);
    int2 = new(param["ci2"], param["cp2"], param["ota2_a0"], param["ota2_c3"], param["ota2_gbw"],
               param["ota2_sr"], param["ota2_psd"], param["ota2_kf"], fclk, noise);

    bits_file = $fopen(bits_path, "w");
    if (bits_file == 0) $fatal(1, "enscif_model: cannot write '%s'", bits_path);
    states_file = 0;
    if ($value$plusargs("states=%s", states_path)) begin
      states_file = $fopen(states_path, "w");
      if (states_file == 0) $fatal(1, "enscif_model: cannot write '%s'", states_path);
    end

    // Reset leaves C_FF's bottom plates at VCM, so the first phi1 sees y[-1] = 0
    vdac_last = 0.0;

    for (int n = 0; n < cycles; n++) begin
      x = is_sine ? amplitude * $sin(2.0 * PI * frequency * n / fclk) : dc;
      vin = x * vref;
      v1 = int1.out;

      // phi1: int2 takes x[n] - y[n-1] through C_FF and v1[n] through C_12
      noise_ff = ktc(param["cff"]);
      noise_12 = ktc(param["c12"]);
      int2.integrate(param["cff"] + param["c12"],
                     param["cff"] * (vdac_last - vin + noise_ff) + param["c12"] * (0.0 - v1 + noise_12), window);

      // Strobe at the end of phi1. OTA2 inverts, so the comparator's
      // positive input is its negative output. comp_vos is the input
      // (OUT2N - OUT2P) at which the comparator trips.
      y = -int2.ended - param["comp_vos"] >= 0.0 ? 1 : -1;
      vdac = y * vref;

      // phi2: int1 takes x[n] - y[n] through C_S1
      noise_s1 = ktc(param["cs1"]);
      int1.integrate(param["cs1"], param["cs1"] * (vin - vdac + noise_s1), window);
      vdac_last = vdac;

      $fwrite(bits_file, "%0d\n", y > 0 ? 1 : 0);
      if (states_file != 0)
        $fwrite(states_file, "%.9e %.9e\n", v1 / (a1 * vref), -int2.ended / (k * vref));
    end

    $fclose(bits_file);
    if (states_file != 0) $fclose(states_file);
    $finish;
  end

endmodule
