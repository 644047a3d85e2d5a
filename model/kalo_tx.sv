// ------------------------------------------------------------------------
// kalo_tx.sv
// Real-number model of the kalo-edge transmitter
// ------------------------------------------------------------------------

module kalo_tx;

  localparam real PI = 3.14159265358979323846;

  // ---------------------------------------------------------------- complex pairs
  function automatic real magnitude(input real re, input real im);
    return $sqrt(re * re + im * im);
  endfunction

  function automatic real angle_deg(input real re, input real im);
    return $atan2(im, re) * 180.0 / PI;
  endfunction

  task automatic complex_multiply(input  real a_re, input  real a_im,
                                  input  real b_re, input  real b_im,
                                  output real re,   output real im);
    re = a_re * b_re - a_im * b_im;
    im = a_re * b_im + a_im * b_re;
  endtask

  task automatic complex_divide(input  real a_re, input  real a_im,
                                input  real b_re, input  real b_im,
                                output real re,   output real im);
    real norm;
    norm = b_re * b_re + b_im * b_im;
    re   = (a_re * b_re + a_im * b_im) / norm;
    im   = (a_im * b_re - a_re * b_im) / norm;
  endtask

  task automatic complex_exp(input  real a_re, input  real a_im,
                             output real re,   output real im);
    re = $exp(a_re) * $cos(a_im);
    im = $exp(a_re) * $sin(a_im);
  endtask

  // ---------------------------------------------------------------- parameters
  real f_ref_hz;
  real multiplication;
  real d_free;
  real lock_range;
  real i1_a;
  real h_peak_ohm;
  real f_tank_hz;
  real q_loaded;
  real r_load_ohm;

  // ---------------------------------------------------------------- derived
  real f_carrier_hz;
  real tau_s;
  real detuning;
  real slip_rate;
  real pull_rate;
  real theta_lock;
  bit  locked;

  real step_s;
  real decay_re;
  real decay_im;
  real target_re [2];
  real target_im [2];

  // ---------------------------------------------------------------- state
  real theta;
  real envelope_re;
  real envelope_im;

  task automatic configure(input real f_ref, input real ratio, input real d,
                           input real range, input real i1, input real h_peak,
                           input real f_tank, input real q, input real r_load);
    f_ref_hz       = f_ref;
    multiplication = ratio;
    d_free         = d;
    lock_range     = range;
    i1_a           = i1;
    h_peak_ohm     = h_peak;
    f_tank_hz      = f_tank;
    q_loaded       = q;
    r_load_ohm     = r_load;

    f_carrier_hz = multiplication * f_ref_hz;
    tau_s        = q_loaded / (PI * f_tank_hz);
    detuning     = (f_carrier_hz - f_tank_hz) / f_tank_hz;

    // The pull is taken in proportion to the free-running frequency, so the
    // ring locks exactly when abs(d_free) < lock_range.
    slip_rate = 2.0 * PI * f_ref_hz * d_free / (1.0 + d_free);
    pull_rate = 2.0 * PI * f_ref_hz / (1.0 + d_free) * lock_range;
    locked    = $abs(d_free) < lock_range;
    if (locked)
      theta_lock = -$asin(slip_rate / pull_rate);

    tank_target(0, target_re[0], target_im[0]);
    tank_target(1, target_re[1], target_im[1]);
  endtask

  // Decay of the tank over one step, exp(-(1 + j 2 Q delta) dt / tau)
  task automatic set_step(input real dt);
    step_s = dt;
    complex_exp(-dt / tau_s, -2.0 * q_loaded * detuning * dt / tau_s, decay_re, decay_im);
  endtask

  // ---------------------------------------------------------------- injection lock
  // theta is the ring's phase against the reference in ring radians. A slow
  // ring (d_free > 0) settles lagging the reference.
  function automatic real theta_rate(input real angle);
    return -slip_rate - pull_rate * $sin(angle);
  endfunction

  task automatic ring_step();
    real k1, k2, k3, k4;
    k1    = theta_rate(theta);
    k2    = theta_rate(theta + 0.5 * step_s * k1);
    k3    = theta_rate(theta + 0.5 * step_s * k2);
    k4    = theta_rate(theta + step_s * k3);
    theta = theta + step_s / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4);
  endtask

  // ---------------------------------------------------------------- tank envelope
  // A_ss = u / (1 + j 2 Q delta), u = h_peak i1 s, s = +1 for data 0
  task automatic tank_target(input bit data, output real re, output real im);
    real drive;
    drive = h_peak_ohm * i1_a * (data ? -1.0 : 1.0);
    complex_divide(drive, 0.0, 1.0, 2.0 * q_loaded * detuning, re, im);
  endtask

  // A(t + dt) = A_ss + (A(t) - A_ss) exp(-(1 + j 2 Q delta) dt / tau)
  task automatic tank_step(input bit data);
    real offset_re, offset_im;
    complex_multiply(envelope_re - target_re[data], envelope_im - target_im[data],
                     decay_re, decay_im, offset_re, offset_im);
    envelope_re = target_re[data] + offset_re;
    envelope_im = target_im[data] + offset_im;
  endtask

  // Within 1e-12 of the target, which leaves the phase within 1e-10 degrees
  function automatic bit tank_settled(input bit data);
    real offset_re, offset_im;
    offset_re = envelope_re - target_re[data];
    offset_im = envelope_im - target_im[data];
    return offset_re ** 2 + offset_im ** 2 < 1e-24 * (target_re[data] ** 2 + target_im[data] ** 2);
  endfunction

  // ---------------------------------------------------------------- whole transmitter
  task automatic settle_on(input bit data);
    theta       = theta_lock;
    envelope_re = target_re[data];
    envelope_im = target_im[data];
  endtask

  task automatic advance(input bit data);
    ring_step();
    tank_step(data);
  endtask

  // ---------------------------------------------------------------- outputs
  function automatic real amplitude_v();
    return magnitude(envelope_re, envelope_im);
  endfunction

  function automatic real carrier_phase_deg();
    return multiplication * theta * 180.0 / PI + angle_deg(envelope_re, envelope_im);
  endfunction

  function automatic real pout_dbm();
    return 10.0 * $log10(amplitude_v() ** 2 / (2.0 * r_load_ohm) / 1e-3);
  endfunction

endmodule
