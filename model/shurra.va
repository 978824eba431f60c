// Shurra behavioural model: 60 GHz power amplifier, RFIN to RFOUT, with a
// supply current drawn from VCC that follows the drive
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
//
// With r2 the envelope's square against asat^2, the envelope's gain is
//     (1 + expansion r2^2 / (1 + r2^2)) (1 + knee r2 + r2^2)^(-1/4)
// The second factor compresses; the first lifts the gain as the envelope
// nears saturation, as a class-AB output's gain rises with drive, and
// reaches 1 + expansion at full drive. asat is the saturated envelope over
// 1 + expansion, so the output still saturates at psat_dbm, and with
// expansion = 0 the law is the compression alone. The phase turns with the
// compression factor alone.
//
// The supply current is idc + idrive (1 + drive_shape) r2 / (1 + drive_shape r2):
// idc without drive, idc + idrive where the envelope reaches asat, growing
// as the drive's power for drive_shape = 0 and levelling off sooner the
// larger drive_shape is.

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

    // gain lift at full drive (0 for none)
    (* type="instance" *) parameter real expansion = 0 from [0:20];

    // supply current without drive, its growth with drive and the shape of
    // that growth
    (* type="instance" *) parameter real idc = 45e-3 from [0:inf);
    (* type="instance" *) parameter real idrive = 0 from (-inf:inf);
    (* type="instance" *) parameter real drive_shape = 0 from [0:inf);

    real w0, q, gain, asat, ampm;
    real vin, drive, quadrature, r2, compression, lift, phase, compressed;

    analog begin
        w0 = 2 * `M_PI * fc;

        // two equal resonators are 3 dB down where Q |f/fc - fc/f| = sqrt(sqrt(2) - 1)
        q = sqrt(sqrt(2) - 1) * fc / bw;

        gain = pow(10, gain_db / 20);
        asat = sqrt(2 * rout * pow(10, psat_dbm / 10) * 1e-3) / (1 + expansion);
        ampm = ampm_deg * `M_PI / 180;

        // 50 ohm input
        vin = V(rfin, ref);
        I(rfin, ref) <+ vin / rin;

        // first resonator, driven by the linear gain
        drive = gain * vin;
        I(x1) <+ ddt(V(x1)) / w0 + (V(x1) - drive) / q + V(y1);
        I(y1) <+ ddt(V(y1)) / w0 - V(x1);

        // envelope compression and lift, phase turning with the compression
        quadrature = V(y1) * fcarrier / fc;
        r2 = (V(x1) * V(x1) + quadrature * quadrature) / (asat * asat);
        compression = pow(1 + knee * r2 + r2 * r2, -0.25);
        lift = 1 + expansion * r2 * r2 / (1 + r2 * r2);
        phase = ampm * (1 - compression);
        compressed = lift * compression * (V(x1) * cos(phase) - quadrature * sin(phase));

        // second resonator, then the output's Thevenin source: 2 x2 behind
        // rout gives x2 across a matched load
        I(x2) <+ ddt(V(x2)) / w0 + (V(x2) - compressed) / q + V(y2);
        I(y2) <+ ddt(V(y2)) / w0 - V(x2);
        I(rfout, ref) <+ (V(rfout, ref) - 2 * V(x2)) / rout;

        I(vcc, ref) <+ idc + idrive * (1 + drive_shape) * r2 / (1 + drive_shape * r2);
    end
endmodule
