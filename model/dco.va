`include "disciplines.vams"
`include "constants.vams"

`define BIT(node) (0.5 + 0.5*tanh((V(node, vss) - 0.5*V(vdd, vss))/sharpness))

module dco_model(vdd, vss, dco_en, rst_n,
    c0, c1, c2, c3, c4, m0, m1, m2, m3, m4,
    f0, f1, f2, f3, f4, f5, f6, f7, f8, f9, f10, f11, f12, f13, f14, f15,
    f16, f17, f18, f19, f20, f21, f22, f23, f24, f25, f26, f27, f28, f29, f30, f31,
    f32, f33, f34, f35, f36, f37, f38, f39, f40, f41, f42, f43, f44, f45, f46, f47,
    f48, f49, f50, f51, f52, f53, f54, f55, f56, f57, f58, f59, f60, f61, f62, f63,
    fd, ck, fb_clk);
  inout vdd, vss;
  input dco_en, rst_n, c0, c1, c2, c3, c4, m0, m1, m2, m3, m4;
  input f0, f1, f2, f3, f4, f5, f6, f7, f8, f9, f10, f11, f12, f13, f14, f15;
  input f16, f17, f18, f19, f20, f21, f22, f23, f24, f25, f26, f27, f28, f29, f30, f31;
  input f32, f33, f34, f35, f36, f37, f38, f39, f40, f41, f42, f43, f44, f45, f46, f47;
  input f48, f49, f50, f51, f52, f53, f54, f55, f56, f57, f58, f59, f60, f61, f62, f63;
  input fd;
  output ck, fb_clk;
  electrical vdd, vss, dco_en, rst_n, c0, c1, c2, c3, c4, m0, m1, m2, m3, m4;
  electrical f0, f1, f2, f3, f4, f5, f6, f7, f8, f9, f10, f11, f12, f13, f14, f15;
  electrical f16, f17, f18, f19, f20, f21, f22, f23, f24, f25, f26, f27, f28, f29, f30, f31;
  electrical f32, f33, f34, f35, f36, f37, f38, f39, f40, f41, f42, f43, f44, f45, f46, f47;
  electrical f48, f49, f50, f51, f52, f53, f54, f55, f56, f57, f58, f59, f60, f61, f62, f63;
  electrical fd, ck, fb_clk, count, awake, ck_drive, fb_drive;

  // tank
  parameter real inductance = 1.1n from (0:inf);
  parameter real capacitance = 2.2p from (0:inf);
  parameter real coarse0 = 0 from [0:inf);
  parameter real coarse1 = 0 from [0:inf);
  parameter real coarse2 = 0 from [0:inf);
  parameter real coarse3 = 0 from [0:inf);
  parameter real coarse4 = 0 from [0:inf);
  parameter real medium0 = 0 from [0:inf);
  parameter real medium1 = 0 from [0:inf);
  parameter real medium2 = 0 from [0:inf);
  parameter real medium3 = 0 from [0:inf);
  parameter real medium4 = 0 from [0:inf);
  parameter real fine = 0 from [0:inf);
  parameter real dither = 0 from [0:inf);

  // running from startup after dco_en rises, stopped within stop after it falls
  parameter real startup = 20n from (0:inf);
  parameter real stop = 1n from (0:inf);
  parameter real awake0 = 1 from [0:1];

  // preset tank and enables until the logic's outputs are valid, none when preset_time is 0
  parameter real preset_time = 0 from [0:inf);
  parameter real preset_capacitance = 2.2p from (0:inf);

  // divider
  parameter real ratio = 32 from (0:inf);
  parameter real lag = 1n from [0:inf);
  parameter real count0 = 0;
  parameter real reset_rate = 2e10 from (0:inf);

  // outputs
  parameter integer waveform = 0 from [0:1];
  parameter real fb_edge = 30p from (0:inf);
  parameter real ck_edge = 15p from (0:inf);
  parameter real resistance = 100 from (0:inf);
  parameter real load = 20f from (0:inf);
  parameter real sharpness = 0.05 from (0:inf);

  real total, frequency, enable, run, theta, level, supply, rate, hold, enable_line;

  analog begin
    supply = V(vdd, vss);
    if (preset_time > 0)
      hold = 0.5 - 0.5*tanh(($abstime - preset_time)/10p);
    else
      hold = 0;

    enable_line = hold + (1 - hold)*`BIT(dco_en);
    rate = enable_line > V(awake) ? `M_LN2/startup : `M_LN2/stop;
    V(awake) <+ awake0 + idt((enable_line - V(awake))*rate, 0);
    enable = 0.5 + 0.5*tanh((V(awake) - 0.5)/0.02);
    run = hold + (1 - hold)*`BIT(rst_n);

    total = capacitance
      + coarse0*`BIT(c0) + coarse1*`BIT(c1) + coarse2*`BIT(c2) + coarse3*`BIT(c3) + coarse4*`BIT(c4)
      + medium0*`BIT(m0) + medium1*`BIT(m1) + medium2*`BIT(m2) + medium3*`BIT(m3) + medium4*`BIT(m4)
      + dither*`BIT(fd) + fine*(0
      + `BIT(f0) + `BIT(f1) + `BIT(f2) + `BIT(f3) + `BIT(f4) + `BIT(f5) + `BIT(f6) + `BIT(f7)
      + `BIT(f8) + `BIT(f9) + `BIT(f10) + `BIT(f11) + `BIT(f12) + `BIT(f13) + `BIT(f14) + `BIT(f15)
      + `BIT(f16) + `BIT(f17) + `BIT(f18) + `BIT(f19) + `BIT(f20) + `BIT(f21) + `BIT(f22) + `BIT(f23)
      + `BIT(f24) + `BIT(f25) + `BIT(f26) + `BIT(f27) + `BIT(f28) + `BIT(f29) + `BIT(f30) + `BIT(f31)
      + `BIT(f32) + `BIT(f33) + `BIT(f34) + `BIT(f35) + `BIT(f36) + `BIT(f37) + `BIT(f38) + `BIT(f39)
      + `BIT(f40) + `BIT(f41) + `BIT(f42) + `BIT(f43) + `BIT(f44) + `BIT(f45) + `BIT(f46) + `BIT(f47)
      + `BIT(f48) + `BIT(f49) + `BIT(f50) + `BIT(f51) + `BIT(f52) + `BIT(f53) + `BIT(f54) + `BIT(f55)
      + `BIT(f56) + `BIT(f57) + `BIT(f58) + `BIT(f59) + `BIT(f60) + `BIT(f61) + `BIT(f62) + `BIT(f63));
    total = hold*preset_capacitance + (1 - hold)*total;
    frequency = 1/(2*`M_PI*sqrt(inductance*total));

    // divider count in DCO cycles since release
    V(count) <+ count0 + idt(frequency*enable*run - reset_rate*(1 - run)*V(count), 0);

    theta = (V(count) - frequency*lag)/ratio;
    level = run*0.5*supply*(1 + tanh(2.197*ratio/(2*`M_PI*frequency*fb_edge)*sin(2*`M_PI*theta)));
    V(fb_drive, vss) <+ level;
    I(fb_drive, fb_clk) <+ V(fb_drive, fb_clk)/resistance;
    I(fb_clk, vss) <+ ddt(load*V(fb_clk, vss));

    if (waveform)
      level = enable*0.5*supply*(1 + tanh(2.197/(2*`M_PI*frequency*ck_edge)*sin(2*`M_PI*idt(frequency*enable, 0))));
    else
      level = 0;
    V(ck_drive, vss) <+ level;
    I(ck_drive, ck) <+ V(ck_drive, ck)/resistance;
    I(ck, vss) <+ ddt(load*V(ck, vss));
  end
endmodule
