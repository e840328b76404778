// Behavioural model of waltz-tank: the tank's frequency from the bank and varactor state, a
// sine carrier, and the prescaler's count as a continuous state that the residue bits decode.

`include "constants.vams"
`include "disciplines.vams"

module waltz_vco(vcc, vpre, vddd, en, vtune,
                 bank_on0, bank_on1, bank_on2, bank_on3, bank_on4, bank_on5, bank_on6, bank_on7,
                 bank_on8, bank_on9, bank_on10, bank_on11, bank_on12, bank_on13, bank_on14,
                 bank_off0, bank_off1, bank_off2, bank_off3, bank_off4, bank_off5, bank_off6,
                 bank_off7, bank_off8, bank_off9, bank_off10, bank_off11, bank_off12, bank_off13,
                 bank_off14,
                 park0, park1, park2, park3, parkb0, parkb1, parkb2, parkb3,
                 frz, outp, outn, div64, res0, res1, res2, gnd, fout);

  inout electrical vcc, vpre, vddd, en, vtune;
  inout electrical bank_on0, bank_on1, bank_on2, bank_on3, bank_on4, bank_on5, bank_on6, bank_on7;
  inout electrical bank_on8, bank_on9, bank_on10, bank_on11, bank_on12, bank_on13, bank_on14;
  inout electrical bank_off0, bank_off1, bank_off2, bank_off3, bank_off4, bank_off5, bank_off6;
  inout electrical bank_off7, bank_off8, bank_off9, bank_off10, bank_off11, bank_off12, bank_off13;
  inout electrical bank_off14;
  inout electrical park0, park1, park2, park3, parkb0, parkb1, parkb2, parkb3;
  inout electrical frz, outp, outn, div64, res0, res1, res2, gnd, fout;
  electrical phi, n;

  // tank
  (*type="instance"*) parameter real lind = 73.6e-12 from (0:inf);
  (*type="instance"*) parameter real cbase = 1.6e-12 from (0:inf);
  (*type="instance"*) parameter real cfix = 260e-15 from [0:inf);

  // bank units, on minus off
  (*type="instance"*) parameter real cunit0 = 21e-15 from [0:inf);
  (*type="instance"*) parameter real cunit1 = 22e-15 from [0:inf);
  (*type="instance"*) parameter real cunit2 = 24e-15 from [0:inf);
  (*type="instance"*) parameter real cunit3 = 16e-15 from [0:inf);
  (*type="instance"*) parameter real cunit4 = 28e-15 from [0:inf);
  (*type="instance"*) parameter real cunit5 = 30e-15 from [0:inf);
  (*type="instance"*) parameter real cunit6 = 32e-15 from [0:inf);
  (*type="instance"*) parameter real cunit7 = 22e-15 from [0:inf);
  (*type="instance"*) parameter real cunit8 = 38e-15 from [0:inf);
  (*type="instance"*) parameter real cunit9 = 41e-15 from [0:inf);
  (*type="instance"*) parameter real cunit10 = 24e-15 from [0:inf);
  (*type="instance"*) parameter real cunit11 = 49e-15 from [0:inf);
  (*type="instance"*) parameter real cunit12 = 54e-15 from [0:inf);
  (*type="instance"*) parameter real cunit13 = 29e-15 from [0:inf);
  (*type="instance"*) parameter real cunit14 = 56e-15 from [0:inf);

  // varactor sections
  (*type="instance"*) parameter real main_c0 = 80e-15 from [0:inf);
  (*type="instance"*) parameter real main_ch = 77e-15 from [0:inf);
  (*type="instance"*) parameter real main_vh = 0.71;
  (*type="instance"*) parameter real main_wh = 0.63 from (0:inf);
  (*type="instance"*) parameter real main_cl = 17e-15 from [0:inf);
  (*type="instance"*) parameter real main_vl = 0.19;
  (*type="instance"*) parameter real main_wl = 0.42 from (0:inf);

  (*type="instance"*) parameter real trim0_c0 = 40e-15 from [0:inf);
  (*type="instance"*) parameter real trim0_ch = 38e-15 from [0:inf);
  (*type="instance"*) parameter real trim0_vh = 0.71;
  (*type="instance"*) parameter real trim0_wh = 0.63 from (0:inf);
  (*type="instance"*) parameter real trim0_cl = 8.5e-15 from [0:inf);
  (*type="instance"*) parameter real trim0_vl = 0.19;
  (*type="instance"*) parameter real trim0_wl = 0.42 from (0:inf);

  (*type="instance"*) parameter real trim1_c0 = 40e-15 from [0:inf);
  (*type="instance"*) parameter real trim1_ch = 38e-15 from [0:inf);
  (*type="instance"*) parameter real trim1_vh = 0.71;
  (*type="instance"*) parameter real trim1_wh = 0.63 from (0:inf);
  (*type="instance"*) parameter real trim1_cl = 8.5e-15 from [0:inf);
  (*type="instance"*) parameter real trim1_vl = 0.19;
  (*type="instance"*) parameter real trim1_wl = 0.42 from (0:inf);

  (*type="instance"*) parameter real trim2_c0 = 28e-15 from [0:inf);
  (*type="instance"*) parameter real trim2_ch = 27e-15 from [0:inf);
  (*type="instance"*) parameter real trim2_vh = 0.71;
  (*type="instance"*) parameter real trim2_wh = 0.63 from (0:inf);
  (*type="instance"*) parameter real trim2_cl = 6e-15 from [0:inf);
  (*type="instance"*) parameter real trim2_vl = 0.19;
  (*type="instance"*) parameter real trim2_wl = 0.42 from (0:inf);

  (*type="instance"*) parameter real trim3_c0 = 24e-15 from [0:inf);
  (*type="instance"*) parameter real trim3_ch = 23e-15 from [0:inf);
  (*type="instance"*) parameter real trim3_vh = 0.71;
  (*type="instance"*) parameter real trim3_wh = 0.63 from (0:inf);
  (*type="instance"*) parameter real trim3_cl = 5e-15 from [0:inf);
  (*type="instance"*) parameter real trim3_vl = 0.19;
  (*type="instance"*) parameter real trim3_wl = 0.42 from (0:inf);

  // Park level and output. pn10m, the phase noise at 10 MHz offset in dBc/Hz, is carried for
  // the record only: the model adds no noise.
  (*type="instance"*) parameter real vpark = 0.75;
  (*type="instance"*) parameter real aout = 0.25 from [0:inf);
  (*type="instance"*) parameter real vout_cm = 1.2;
  (*type="instance"*) parameter real pn10m = -120;

  // Not fitted: the width of the logic thresholds, the sharpness of the count bits and the
  // rate at which a frozen count settles (the time constant is 1/(2*pi*relax), 0.32 ns).
  (*type="instance"*) parameter real wlogic = 0.03 from (0:inf);
  (*type="instance"*) parameter real ksharp = 20 from (0:inf);
  (*type="instance"*) parameter real relax = 5e8 from (0:inf);

  // Capacitance of the phase and count nodes. It is large so that a shunt conductance on every
  // node (rshunt = 1e12 in the sign-off header) leaks no measurable share of the count.
  parameter real cstate = 1e-9 from (0:inf);

  real half, z, vt, cbank, ctrim, ce, cseries, f;
  real p0, p1, p2, p3;

  analog function real step;
    input v, threshold, width;
    real v, threshold, width;
    step = 0.5 * (1 + tanh((v - threshold) / width));
  endfunction

  analog function real section;
    input v, c0, ch, vh, wh, cl, vl, wl;
    real v, c0, ch, vh, wh, cl, vl, wl;
    section = c0 + ch * 0.5 * (1 + tanh((vh - v) / wh)) + cl * 0.5 * (1 + tanh((vl - v) / wl));
  endfunction

  analog function real bit;
    input count, weight, sharpness;
    real count, weight, sharpness;
    bit = 0.5 - 0.5 * tanh(sharpness * sin(`M_PI * count / weight));
  endfunction

  analog begin
    half = 0.5 * V(vddd, gnd);
    vt = V(vtune, gnd);

    // bank lines on
    cbank = cunit0 * step(V(bank_on0, gnd), half, wlogic)
          + cunit1 * step(V(bank_on1, gnd), half, wlogic)
          + cunit2 * step(V(bank_on2, gnd), half, wlogic)
          + cunit3 * step(V(bank_on3, gnd), half, wlogic)
          + cunit4 * step(V(bank_on4, gnd), half, wlogic)
          + cunit5 * step(V(bank_on5, gnd), half, wlogic)
          + cunit6 * step(V(bank_on6, gnd), half, wlogic)
          + cunit7 * step(V(bank_on7, gnd), half, wlogic)
          + cunit8 * step(V(bank_on8, gnd), half, wlogic)
          + cunit9 * step(V(bank_on9, gnd), half, wlogic)
          + cunit10 * step(V(bank_on10, gnd), half, wlogic)
          + cunit11 * step(V(bank_on11, gnd), half, wlogic)
          + cunit12 * step(V(bank_on12, gnd), half, wlogic)
          + cunit13 * step(V(bank_on13, gnd), half, wlogic)
          + cunit14 * step(V(bank_on14, gnd), half, wlogic);

    // trims, each on vtune or parked
    p0 = step(V(park0, gnd), half, wlogic);
    p1 = step(V(park1, gnd), half, wlogic);
    p2 = step(V(park2, gnd), half, wlogic);
    p3 = step(V(park3, gnd), half, wlogic);
    ctrim = (1 - p0) * section(vt, trim0_c0, trim0_ch, trim0_vh, trim0_wh, trim0_cl, trim0_vl, trim0_wl)
          + p0 * section(vpark, trim0_c0, trim0_ch, trim0_vh, trim0_wh, trim0_cl, trim0_vl, trim0_wl)
          + (1 - p1) * section(vt, trim1_c0, trim1_ch, trim1_vh, trim1_wh, trim1_cl, trim1_vl, trim1_wl)
          + p1 * section(vpark, trim1_c0, trim1_ch, trim1_vh, trim1_wh, trim1_cl, trim1_vl, trim1_wl)
          + (1 - p2) * section(vt, trim2_c0, trim2_ch, trim2_vh, trim2_wh, trim2_cl, trim2_vl, trim2_wl)
          + p2 * section(vpark, trim2_c0, trim2_ch, trim2_vh, trim2_wh, trim2_cl, trim2_vl, trim2_wl)
          + (1 - p3) * section(vt, trim3_c0, trim3_ch, trim3_vh, trim3_wh, trim3_cl, trim3_vl, trim3_wl)
          + p3 * section(vpark, trim3_c0, trim3_ch, trim3_vh, trim3_wh, trim3_cl, trim3_vl, trim3_wl);

    // tank frequency
    ce = cfix + cbank + section(vt, main_c0, main_ch, main_vh, main_wh, main_cl, main_vl, main_wl)
       + ctrim;
    cseries = cbase * ce / (cbase + ce);
    f = 1 / (2 * `M_PI * sqrt(lind * cseries));
    V(fout, gnd) <+ f / 1e9;

    // Phase in radians and count in VCO/4 periods. ngspice sets neither analysis("static") nor
    // analysis("dc") in the operating point before a transient, so the time tells it instead:
    // there each node is held at its start, phase 0 and the middle of count 0.
    z = step(V(frz, gnd), half, wlogic);
    if ($abstime <= 0) begin
      I(phi) <+ V(phi);
      I(n) <+ V(n) - 0.5;
    end else begin
      I(phi) <+ ddt(cstate * V(phi)) - cstate * 2 * `M_PI * f;
      I(n) <+ ddt(cstate * V(n)) - cstate * ((1 - z) * f / 4 + z * relax * sin(2 * `M_PI * V(n)));
    end

    // carrier
    V(outp, gnd) <+ vout_cm + aout * sin(V(phi));
    V(outn, gnd) <+ vout_cm - aout * sin(V(phi));

    // count bits, res = {div64, res2, res1, res0}
    V(res0, gnd) <+ 2 * half * bit(V(n), 1, ksharp);
    V(res1, gnd) <+ 2 * half * bit(V(n), 2, ksharp);
    V(res2, gnd) <+ 2 * half * bit(V(n), 4, ksharp);
    V(div64, gnd) <+ 2 * half * bit(V(n), 8, ksharp);
  end

endmodule
