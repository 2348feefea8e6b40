// ----------------------------------------------------------------------------
// lna_model.sv
// Real-number model of the LNA macro
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

// Parameters are read at time 0 from the file named by +lna_params=PATH. Every
// one of them comes from a transistor run of the corner, so the model holds no
// figure of its own.
module lna_model (
  input  logic bias_en,
  input  real  rfin,
  output real  rfout,
  output real  gain_db
);

  localparam real BOLTZMANN   = 1.380649e-23;
  localparam real T0          = 290.0;
  localparam real SOURCE_OHM  = 50.0;
  localparam real OFF_DB      = -200.0;
  localparam int  MAX_POINTS  = 512;
  localparam real UPDATE_NS   = 0.1;

  // --------------------------------------------------------------------------
  // Parameters
  // --------------------------------------------------------------------------
  real a1;                     // V/V, input pin to mixer load, 2.45 GHz
  real a3;                     // V/V^3, y = a1 x + a3 x^3
  real noise_emf;              // V/rtHz, input-referred, series with 50 ohm
  real wake_step_ns;           // envelope table step from the bias_en edge
  real wake_share [MAX_POINTS];
  int  wake_points;

  real gain_final_db;
  real nf_db;
  real iip3_dbm;

  // --------------------------------------------------------------------------
  // Equations
  // --------------------------------------------------------------------------
  function automatic real db20(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  // F = 1 + en^2 / (4 k T0 Rs)
  function automatic real noise_figure_db(input real emf);
    return 10.0 * $log10(1.0 + emf * emf / (4.0 * BOLTZMANN * T0 * SOURCE_OHM));
  endfunction

  // Input amplitude at which the cubic term's fundamental equals the linear
  // one, A^2 = 4/3 |a1 / a3|, as available power from 50 ohm.
  function automatic real intercept_dbm(input real linear, input real cubic);
    real amplitude_sq;
    amplitude_sq = 4.0 / 3.0 * (linear / cubic < 0 ? -linear / cubic : linear / cubic);
    return 10.0 * $log10(amplitude_sq / (2.0 * SOURCE_OHM) / 1.0e-3);
  endfunction

  // Share of the final gain at a time after the bias_en edge
  function automatic real wake_gain(input real since_ns);
    real position;
    int  index;
    position = since_ns / wake_step_ns;
    if (position <= 0.0) return wake_share[0];
    index = $rtoi(position);
    if (index >= wake_points - 1) return wake_share[wake_points - 1];
    return wake_share[index] + (position - index) * (wake_share[index + 1] - wake_share[index]);
  endfunction

  // --------------------------------------------------------------------------
  // Parameter file
  // --------------------------------------------------------------------------
  // One "name value" pair a line, # comments; wake_share repeats, one line a
  // point, from the bias_en edge on.
  task automatic load(input string path);
    int    file;
    string line;
    string name;
    real   value;
    int    seen;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "lna_model: cannot open %s", path);
    seen        = 0;
    wake_points = 0;
    while ($fgets(line, file) > 0) begin
      if ($sscanf(line, "%s", name) != 1 || name.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "lna_model: no value in '%s' of %s", line, path);
      if (name == "a1") begin
        a1 = value;
        seen |= 1;
      end else if (name == "a3") begin
        a3 = value;
        seen |= 2;
      end else if (name == "noise_emf") begin
        noise_emf = value;
        seen |= 4;
      end else if (name == "wake_step_ns") begin
        wake_step_ns = value;
        seen |= 8;
      end else if (name == "wake_share") begin
        if (wake_points == MAX_POINTS) $fatal(1, "lna_model: over %0d wake_share points", MAX_POINTS);
        wake_share[wake_points] = value;
        wake_points++;
        seen |= 16;
      end else begin
        $fatal(1, "lna_model: unknown parameter %s in %s", name, path);
      end
    end
    $fclose(file);
    if (seen != 31) $fatal(1, "lna_model: %s lacks parameters (mask %0d of 31)", path, seen);
    if (wake_points < 2 || wake_step_ns <= 0.0) $fatal(1, "lna_model: no wake-up envelope in %s", path);
    if (a1 <= 0.0 || a3 == 0.0 || noise_emf < 0.0) $fatal(1, "lna_model: a1, a3 or noise_emf out of range in %s", path);
  endtask

  // --------------------------------------------------------------------------
  // Wake-up envelope
  // --------------------------------------------------------------------------
  realtime enabled_at;
  real     share;

  always @(posedge bias_en) enabled_at = $realtime;

  initial begin
    string path;
    share   = 0.0;
    gain_db = OFF_DB;
    if (!$value$plusargs("lna_params=%s", path)) $fatal(1, "lna_model: no +lna_params=PATH");
    load(path);
    gain_final_db = db20(a1);
    nf_db         = noise_figure_db(noise_emf);
    iip3_dbm      = intercept_dbm(a1, a3);

    forever begin
      share   = bias_en === 1'b1 ? wake_gain($realtime - enabled_at) : 0.0;
      gain_db = share > 0.0 ? db20(share * a1) : OFF_DB;
      #(UPDATE_NS);
    end
  end

  // --------------------------------------------------------------------------
  // Transfer
  // --------------------------------------------------------------------------
  always @(rfin or share) rfout = share * (a1 * rfin + a3 * rfin * rfin * rfin);

endmodule
