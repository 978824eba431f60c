// Shurra behavioural model: 60 GHz power amplifier, RFIN to RFOUT, with the
// small-signal supply current drawn from VCC
//
// The band shape is two equal resonators around one memoryless compression.
// Both resonators are written in the states of a parallel tank, normalised
// to w0: x is the tank voltage and y the inductor's current times its
// reactance, so at the centre y lags x by a quarter cycle with equal
// amplitude. Off the centre y's amplitude is x's times fc/f, so y is scaled
// by fcarrier/fc, and sqrt(x^2 + y^2) is the envelope of a carrier at
// fcarrier wherever the centre lies. Compressing that envelope gives AM-AM
// and AM-PM without harmonics at the carrier; the second resonator removes
// what ripple a signal away from fcarrier leaves.
// The compression is analytic in the envelope's square, so two tones give
// third-order products that rise 3 dB per dB at low drive.

`include "constants.vams"
`include "disciplines.vams"

module shurra(rfin, rfout, vcc, ref);
    inout rfin, rfout, vcc, ref;
    electrical rfin, rfout, vcc, ref;
    electrical x1, y1, x2, y2;

    // ports
    (* type="instance" *) parameter real rin = 50 from (0:inf);
    (* type="instance" *) parameter real rout = 50 from (0:inf);

    // small-signal |S21| at the centre, centre and -3 dB bandwidth of the pair
    (* type="instance" *) parameter real gain_db = 28 from [-20:60];
    (* type="instance" *) parameter real fc = 60e9 from (0:inf);
    (* type="instance" *) parameter real bw = 19e9 from (0:inf);

    // the carrier whose envelope the compression reads
    (* type="instance" *) parameter real fcarrier = 60e9 from (0:inf);

    // saturated output power into rout at the centre, knee (0 is the
    // sharpest, 2 gives 1/sqrt(1 + r)), phase shift at full saturation
    (* type="instance" *) parameter real psat_dbm = 13 from [-30:40];
    (* type="instance" *) parameter real knee = 0.5 from [0:20];
    (* type="instance" *) parameter real ampm_deg = 0 from [-180:180];

    // supply current without drive
    (* type="instance" *) parameter real idc = 45e-3 from [0:inf);

    real w0, q, gain, asat, ampm;
    real vin, drive, quadrature, r2, compression, phase, compressed;

    analog begin
        w0 = 2 * `M_PI * fc;

        // two equal resonators are 3 dB down where Q |f/fc - fc/f| = sqrt(sqrt(2) - 1)
        q = sqrt(sqrt(2) - 1) * fc / bw;

        gain = pow(10, gain_db / 20);
        asat = sqrt(2 * rout * pow(10, psat_dbm / 10) * 1e-3);
        ampm = ampm_deg * `M_PI / 180;

        // 50 ohm input
        vin = V(rfin, ref);
        I(rfin, ref) <+ vin / rin;

        // first resonator, driven by the linear gain
        drive = gain * vin;
        I(x1) <+ ddt(V(x1)) / w0 + (V(x1) - drive) / q + V(y1);
        I(y1) <+ ddt(V(y1)) / w0 - V(x1);

        // envelope compression, phase turning with the compression
        quadrature = V(y1) * fcarrier / fc;
        r2 = (V(x1) * V(x1) + quadrature * quadrature) / (asat * asat);
        compression = pow(1 + knee * r2 + r2 * r2, -0.25);
        phase = ampm * (1 - compression);
        compressed = compression * (V(x1) * cos(phase) - quadrature * sin(phase));

        // second resonator, then the output's Thevenin source: 2 x2 behind
        // rout gives x2 across a matched load
        I(x2) <+ ddt(V(x2)) / w0 + (V(x2) - compressed) / q + V(y2);
        I(y2) <+ ddt(V(y2)) / w0 - V(x2);
        I(rfout, ref) <+ (V(rfout, ref) - 2 * V(x2)) / rout;

        I(vcc, ref) <+ idc;
    end
endmodule
