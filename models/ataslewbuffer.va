// Behavioural model of ataslewbuffer, with one parameter set per corner from the model testbench.
`include "constants.vams"
`include "disciplines.vams"

module ataslewbuffer_va(vdd, vss, inp, inn, out, ibias, pd, en);
	inout vdd, vss, inp, inn, out, ibias, pd, en;
	electrical vdd, vss, inp, inn, out, ibias, pd, en;
	electrical error;  // input error behind the input stage's pole
	electrical x3;     // gate of the pull-down M17, in volts above vss
	electrical well;   // nw14, M14's well, following x3 through Rw
	electrical held;   // output level that the bias has settled to

	// INPUT STAGE
	parameter real vos0 = 0 from [-0.1:0.1];       // V, input offset at mid-supply
	parameter real vos1 = 0 from [-0.5:0.5];       // V/V, offset change with the output level
	parameter real vos2 = 0 from [-50:50];         // V/V^2
	parameter real fp2 = 30e3 from (0:inf);        // Hz, pole of the input stage at rest
	parameter real ve2 = 1 from (0:inf);           // V, error beyond which it follows faster, as sinh

	// MIRROR STAGE INTO X3
	parameter real i3 = 25e-9 from (0:inf);        // A, rest current of the x3 diode M11
	parameter real gx3 = 5e-6 from (0:inf);        // A/V, mirror current per volt of error at rest
	parameter real kx3 = 0 from (-inf:inf);        // A/V^2, its growth with a falling error
	parameter real ix3 = 2e-6 from (0:inf);        // A, limit of the current that charges x3
	parameter real ix3n = 0.2e-6 from (0:inf);     // A, limit of M10's pull on x3
	parameter real vx = 0.03 from (0:inf);         // V, x3 level over which M10's pull fades near vss
	parameter real c3 = 2e-12 from (0:inf);        // F, x3 to vss
	parameter real v3 = 0.25 from (0:inf);         // V, x3 at rest
	parameter real nvt3 = 0.033 from (0:inf);      // V, x3 rise per e-fold of the diode current
	parameter real fw = 50e3 from (0:inf);         // Hz, pole of Rw and the well of M14

	// BIAS MEMORY
	parameter real vcm = 0.2 from (0:inf);         // V, level fall that raises the stage currents e-fold
	parameter real pcm = 2 from [1:inf);           // power of the level fall in that growth
	parameter real tfall = 500e-6 from (0:inf);    // s, bias settling after the level falls
	parameter real trise = 5e-6 from (0:inf);      // s, the same after it rises
	parameter real qpu = 1 from [0:inf);           // power of that growth in the pull-up's rest current

	// OUTPUT DEVICES
	parameter real r17 = 60 from (0:inf);          // M17 current over M11 current
	parameter real vbody = 0.125 from (0:inf);     // V, well fall per e-fold of M14 current
	parameter real ipu = 20e-6 from (0:inf);       // A, pull-up limit
	parameter real gpu = 0 from (-inf:inf);        // A/V, pull-up gain through M15 and M13 at rest
	parameter real kpu = 0 from (-inf:inf);        // A/V^2, its growth, the enhancer's boost included
	parameter real rout = 1e6 from (0:inf);        // ohm, open-loop output resistance

	// SUPPLY, BIAS AND MODES
	parameter real iq = 2e-6 from [0:inf);         // A, active, less the bias pin's own current
	parameter real istb = 2e-6 from [0:inf);       // A, standby, less the bias pin's own current
	parameter real ioff = 0 from [0:inf);          // A, off
	parameter real ileak_stb = 0;                  // A, output leakage into the line in standby, positive upwards
	parameter real ileak_off = 0;                  // A, the same in off
	parameter real rbias = 1e6 from (0:inf);       // ohm, bias pin to vdd, on and standby
	parameter real vlogic = 0.01 from (0:inf);     // V, width of the pd and en thresholds

	real half, on, active, standby, off, level, offset, settle, fall, boost, lag, e, fade, mirror, diode, gate, i14, i17;

	analog begin
		half = 0.5 * V(vdd, vss);

		// MODE DECODE
		// The pins are static, so smooth thresholds at half the supply stand in for the control's gates.
		on = 0.5 * (1 - tanh((V(pd, vss) - half) / vlogic));
		active = on * 0.5 * (1 + tanh((V(en, vss) - half) / vlogic));
		standby = on - active;
		off = 1 - on;

		level = V(out, vss) - half;
		offset = vos0 + vos1 * level + vos2 * level * level;

		// BIAS MEMORY
		// The pair's gate bias follows a falling level only slowly, so the stage currents
		// stay raised by the fall for a while, as exp((fall/vcm)^pcm); a rising level is followed at once.
		settle = trise + (tfall - trise) * 0.5 * (1 - tanh((V(out, vss) - V(held)) / 1e-3));
		I(held) <+ V(held) - V(out, vss);
		I(held) <+ settle * ddt(V(held));
		fall = (V(held) - V(out, vss)) / vcm;
		boost = limexp(fall * pow(abs(fall) + 1e-9, pcm - 1));

		// INPUT ERROR
		// The bulk-driven pair carries exponentially more current into its loads as the error
		// grows, so a large step gets through faster than the small-signal pole; raised stage
		// currents speed it by the same factor.
		lag = (V(inp, inn) - offset - V(error)) / ve2;
		I(error) <+ -boost * ve2 * 0.5 * (limexp(lag) - limexp(-lag));
		I(error) <+ ddt(V(error)) / (2 * `M_PI * fp2);
		e = V(error);

		// MIRROR STAGE INTO X3
		// A falling error charges x3; a rising one turns M10 on against the diode's rest current,
		// and M10's pull fades over vx as x3 nears vss, where M10 leaves saturation.
		fade = 1 - limexp(-V(x3, vss) / vx);
		if (e <= 0)
			mirror = i3 + ix3 * tanh((-gx3 * e + kx3 * e * e) / ix3);
		else
			mirror = i3 - ix3n * tanh(gx3 * e / ix3n) * fade;
		mirror = boost * mirror;

		// X3 NODE
		// x3 is clamped to vss in standby and off.
		diode = i3 * limexp((V(x3, vss) - v3) / nvt3);
		I(x3, vss) <+ c3 * ddt(V(x3, vss));
		I(x3, vss) <+ diode - active * mirror;
		I(x3, vss) <+ (1 - active) * V(x3, vss) / 10e3;

		// M14 WELL
		I(well) <+ V(well) - V(x3, vss);
		I(well) <+ ddt(V(well)) / (2 * `M_PI * fw);

		// OUTPUT DEVICES
		// M14 carries the rest current with its well at rest, more as the well falls below it, and
		// the gate path adds current on a rising error; M17 mirrors the x3 diode.
		if (e > 0)
			gate = gpu * e + kpu * e * e;
		else
			gate = 0;
		i14 = ipu * tanh(pow(boost, qpu) * (r17 * i3 + gate) * limexp((v3 - V(well)) / vbody) / ipu);
		i17 = r17 * diode;
		I(vdd, out) <+ active * i14;
		I(out, vss) <+ active * i17;

		// output resistance about mid-supply
		I(out, vss) <+ active * level / rout;

		// supply current of each mode, less what the output devices carry
		I(vdd, vss) <+ active * (iq - r17 * i3) + standby * istb + off * ioff;

		// PMOS leakage into the released line
		I(vdd, out) <+ (standby * ileak_stb + off * ileak_off) * (1 - exp(-V(vdd, out) / $vt));

		// diode-connected bias mirror
		I(vdd, ibias) <+ on * V(vdd, ibias) / rbias;
	end
endmodule
