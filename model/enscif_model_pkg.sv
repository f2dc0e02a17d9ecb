// Enscif loop model: integrator, settling and noise

package enscif_model_pkg;

  localparam real PI = 3.14159265358979323846;
  localparam real BOLTZMANN = 1.380649e-23;

  // List the parameter file's names, every one required
  localparam int PARAM_COUNT = 24;
  localparam string PARAM_NAMES[PARAM_COUNT] = '{
    "mode", "fclk", "temp", "vref",
    "cs1", "ci1", "c12", "cff", "ci2", "cp1", "cp2",
    "ota1_a0", "ota2_a0", "ota1_c3", "ota2_c3",
    "ota1_gbw", "ota2_gbw", "ota1_sr", "ota2_sr",
    "ota1_psd", "ota2_psd", "ota1_kf", "ota2_kf", "comp_vos"
  };

  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  function automatic string trim(string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && is_space(text.getc(first))) first++;
    while (last >= first && is_space(text.getc(last))) last--;
    return first > last ? "" : text.substr(first, last);
  endfunction

  function automatic bit is_number(string text);
    int position = 0;
    int digits = 0;
    if (position < text.len() && (text.getc(position) == "+" || text.getc(position) == "-")) position++;
    while (position < text.len() && text.getc(position) >= "0" && text.getc(position) <= "9") begin
      position++;
      digits++;
    end
    if (position < text.len() && text.getc(position) == ".") begin
      position++;
      while (position < text.len() && text.getc(position) >= "0" && text.getc(position) <= "9") begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text.getc(position) == "e" || text.getc(position) == "E")) begin
      position++;
      digits = 0;
      if (position < text.len() && (text.getc(position) == "+" || text.getc(position) == "-")) position++;
      while (position < text.len() && text.getc(position) >= "0" && text.getc(position) <= "9") begin
        position++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function automatic bit is_known(string name);
    foreach (PARAM_NAMES[index]) if (PARAM_NAMES[index] == name) return 1;
    return 0;
  endfunction

  // Read NAME = VALUE lines and stop the run on anything else
  function automatic void read_params(string path, ref real value[string]);
    int file;
    int line_number = 0;
    string line;
    string name;
    string text;
    int equals;
    real number;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "enscif_model: cannot open the parameter file '%s'", path);

    while ($fgets(line, file) != 0) begin
      line_number++;

      // drop the comment and blank lines
      for (int position = 0; position < line.len(); position++)
        if (line.getc(position) == "#") begin
          line = position == 0 ? "" : line.substr(0, position - 1);
          break;
        end
      line = trim(line);
      if (line.len() == 0) continue;

      // split at the one equals sign
      equals = -1;
      for (int position = 0; position < line.len(); position++)
        if (line.getc(position) == "=") begin
          if (equals >= 0) $fatal(1, "enscif_model: %s:%0d: more than one '=' in '%s'", path, line_number, line);
          equals = position;
        end
      if (equals <= 0 || equals == line.len() - 1)
        $fatal(1, "enscif_model: %s:%0d: expected 'name = value', got '%s'", path, line_number, line);
      name = trim(line.substr(0, equals - 1));
      text = trim(line.substr(equals + 1, line.len() - 1));

      if (!is_known(name)) $fatal(1, "enscif_model: %s:%0d: unknown name '%s'", path, line_number, name);
      if (value.exists(name) != 0) $fatal(1, "enscif_model: %s:%0d: '%s' is given twice", path, line_number, name);
      if (!is_number(text))
        $fatal(1, "enscif_model: %s:%0d: '%s' is not a number: '%s'", path, line_number, name, text);
      void'($sscanf(text, "%f", number));
      value[name] = number;
    end
    $fclose(file);

    foreach (PARAM_NAMES[index])
      if (value.exists(PARAM_NAMES[index]) == 0)
        $fatal(1, "enscif_model: %s: '%s' is missing", path, PARAM_NAMES[index]);
  endfunction

  // Seeded Gaussian source (xorshift64* and Box-Muller)
  class gauss_source;
    longint unsigned state;

    function new(longint unsigned seed);
      state = seed * 64'h9E3779B97F4A7C15 + 64'h2545F4914F6CDD1D;
      if (state == 0) state = 64'h2545F4914F6CDD1D;
    endfunction

    function real uniform();
      longint unsigned scrambled;
      state ^= state >> 12;
      state ^= state << 25;
      state ^= state >> 27;
      scrambled = state * 64'h2545F4914F6CDD1D;
      // (0, 1], so the logarithm below stays finite
      return (real'(scrambled >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    function real normal(real sigma);
      real radius = $sqrt(-2.0 * $ln(uniform()));
      return sigma * radius * $cos(2.0 * PI * uniform());
    endfunction
  endclass

  // Seeded 1/f noise, kf/f in V^2/Hz, as a sum of first-order processes with
  // one corner a decade from 10 Hz to 1 MHz. Corners spaced by a ratio r sum to
  // kf/f when each process holds the variance kf*ln(r); above 1 MHz the white
  // floor of the OTA takes over. One sample a clock cycle.
  class flicker_source;
    localparam int POLES = 6;
    real pole_factor[POLES];
    real drive[POLES];
    real state[POLES];
    gauss_source noise;

    function new(real kf, real fclk, gauss_source noise);
      real corner = 10.0;
      real sigma = $sqrt(kf * $ln(10.0));
      this.noise = noise;
      for (int index = 0; index < POLES; index++) begin
        pole_factor[index] = $exp(-2.0 * PI * corner / fclk);
        drive[index] = sigma * $sqrt(1.0 - pole_factor[index] * pole_factor[index]);
        state[index] = noise == null ? 0.0 : noise.normal(sigma);
        corner *= 10.0;
      end
    endfunction

    function real next();
      real sum = 0.0;
      if (noise == null) return 0.0;
      for (int index = 0; index < POLES; index++) begin
        state[index] = pole_factor[index] * state[index] + noise.normal(drive[index]);
        sum += state[index];
      end
      return sum;
    endfunction
  endclass

  // Output after a slew at slew_rate and then one-pole settling with tau
  function automatic real settle(real start, real target, real window, real tau, real slew_rate);
    real step = target - start;
    real direction = step < 0.0 ? -1.0 : 1.0;
    real slew_time;

    if (step * direction <= slew_rate * tau) return target - step * $exp(-window / tau);
    slew_time = step * direction / slew_rate - tau;
    if (window <= slew_time) return start + direction * slew_rate * window;
    return target - direction * slew_rate * tau * $exp(-(window - slew_time) / tau);
  endfunction

  // Switched-capacitor integrator in charge form, differential quantities.
  //
  // The summing node s and the output v obey s = -e(v) with
  // e(v) = v/a0 + c3*v^3, the input that the OTA needs to hold v. In an
  // integrating phase the sampling capacitors' bottom plates move by
  // (old - new) and their top plates join the node, so
  //     ci*v + ctot*e(v) = -charge + sum(cs*(old - new))
  // with ctot = ci + cp + sum(cs). charge = (ci + cp)*s - ci*v is what the
  // node keeps once the sampling capacitors leave it.
  class sc_integrator;
    real ci;
    real cp;
    real a0;
    real c3;
    real gbw;
    real slew_rate;
    real psd;
    gauss_source noise;
    flicker_source flicker;

    real charge;
    real out;
    real ended;

    function new(real ci, real cp, real a0, real c3, real gbw, real slew_rate, real psd, real kf,
                 real fclk, gauss_source noise);
      this.ci = ci;
      this.cp = cp;
      this.a0 = a0;
      this.c3 = c3;
      this.gbw = gbw;
      this.slew_rate = slew_rate;
      this.psd = psd;
      this.noise = noise;
      flicker = new(kf, fclk, noise);
      charge = 0.0;
      out = 0.0;
      ended = 0.0;
    endfunction

    function real error_input(real v);
      return v / a0 + c3 * v * v * v;
    endfunction

    // Solve ci*v + node*e(v) = rhs by Newton from the present output
    function real balance(real node, real rhs);
      real v = out;
      real step;
      for (int iteration = 0; iteration < 50; iteration++) begin
        step = (ci * v + node * error_input(v) - rhs) / (ci + node * (1.0 / a0 + 3.0 * c3 * v * v));
        v -= step;
        if (step < 1e-13 && step > -1e-13) return v;
      end
      $fatal(1, "enscif_model: the integrator's output equation did not converge (rhs %g)", rhs);
      return v;
    endfunction

    // Integrating phase; transfer is sum(cs*(old - new)), window the settling time
    function void integrate(real sampling, real transfer, real window);
      real total = ci + cp + sampling;
      real beta = ci / total;
      real tau = 1.0 / (2.0 * PI * beta * gbw);
      real ota_noise = 0.0;
      real target;
      real node;

      // OTA noise held when the switches open, through the closed-loop bandwidth
      // and its 1/f noise, which moves little within a cycle
      if (noise != null) ota_noise = noise.normal($sqrt(psd * PI / 2.0 * beta * gbw)) + flicker.next();

      target = balance(total, -charge + transfer + total * ota_noise);
      ended = settle(out, target, window, tau, slew_rate);

      // Charge left on the node when the sampling capacitors open. Whatever
      // did not settle stays on them and is lost.
      node = (charge - transfer + ci * ended) / total;
      charge = (ci + cp) * node - ci * ended;

      out = balance(ci + cp, -charge);
    endfunction
  endclass

endpackage
