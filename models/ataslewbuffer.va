// Behavioural model of ataslewbuffer, with one parameter set per corner from the model testbench.
`include "constants.vams"
`include "disciplines.vams"

module ataslewbuffer_va(vdd, vss, inp, inn, out, ibias, pd, en);
	inout vdd, vss, inp, inn, out, ibias, pd, en;
	electrical vdd, vss, inp, inn, out, ibias, pd, en;
	electrical error;  // input error behind the second pole

	// INPUT STAGE
	parameter real gm = 250e-6 from (0:inf);       // A/V, at the rest point
	parameter real vos0 = 0 from [-0.1:0.1];       // V, input offset at mid-supply
	parameter real vos1 = 0 from [-0.5:0.5];       // V/V, offset change with the output level
	parameter real vos2 = 0 from [-50:50];         // V/V^2

	// OUTPUT LIMITS
	parameter real ipu = 20e-6 from (0:inf);       // A, pull-up limit
	parameter real kpu = 0 from [0:inf);           // A/V^2, graded boost of the enhancer
	parameter real ipd = 100e-6 from (0:inf);      // A, pull-down limit
	parameter real kpd = 0 from [0:inf);           // A/V^2, class-AB growth of M17

	// SMALL SIGNAL
	parameter real fp2 = 30e3 from (0:inf);        // Hz, second pole
	parameter real rout = 1e6 from (0:inf);        // ohm, open-loop output resistance

	// SUPPLY, BIAS AND MODES
	parameter real iq = 2e-6 from [0:inf);         // A, active, less the bias pin's own current
	parameter real istb = 2e-6 from [0:inf);       // A, standby, less the bias pin's own current
	parameter real ioff = 0 from [0:inf);          // A, off
	parameter real ileak_stb = 0;                  // A, output leakage into the line in standby, positive upwards
	parameter real ileak_off = 0;                  // A, the same in off
	parameter real rbias = 1e6 from (0:inf);       // ohm, bias pin to vdd, on and standby
	parameter real vlogic = 0.01 from (0:inf);     // V, width of the pd and en thresholds

	real half, on, active, standby, off, level, offset, drive;

	analog begin
		half = 0.5 * V(vdd, vss);

		// MODE DECODE
		// The pins are static, so smooth thresholds at half the supply stand in for the control's gates.
		on = 0.5 * (1 - tanh((V(pd, vss) - half) / vlogic));
		active = on * 0.5 * (1 + tanh((V(en, vss) - half) / vlogic));
		standby = on - active;
		off = 1 - on;

		// input error less the level-dependent offset
		level = V(out, vss) - half;
		offset = vos0 + vos1 * level + vos2 * level * level;

		// second pole at the mirror and gate nodes
		I(error) <+ V(error) - (V(inp, inn) - offset);
		I(error) <+ ddt(V(error)) / (2 * `M_PI * fp2);

		// pull-up boosted with the error, pull-down growing as class AB, each limited
		if (V(error) >= 0)
			drive = ipu * tanh((gm * V(error) + kpu * V(error) * V(error)) / ipu);
		else
			drive = -ipd * tanh((-gm * V(error) + kpd * V(error) * V(error)) / ipd);

		if (drive >= 0)
			I(vdd, out) <+ active * drive;
		else
			I(out, vss) <+ -active * drive;

		// output resistance about mid-supply
		I(out, vss) <+ active * level / rout;

		// supply current of each mode
		I(vdd, vss) <+ active * iq + standby * istb + off * ioff;

		// PMOS leakage into the released line
		I(vdd, out) <+ (standby * ileak_stb + off * ileak_off) * (1 - exp(-V(vdd, out) / $vt));

		// diode-connected bias mirror
		I(vdd, ibias) <+ on * V(vdd, ibias) / rbias;
	end
endmodule
