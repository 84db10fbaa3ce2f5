// stackpad_bm.va -- behavioural model of one stackpad diode stack (issue 6).
//
// Pins as the transistor-level stack subcircuit: PAD SENSE RET SUB.
//   PAD -- rforce -- SENSE = top of the two anti-parallel strings of 'ns'
//   p+/n-well diodes to RET; the n-well tubs of the strings' end diodes sit on
//   SENSE and RET (junctions to SUB).
//
// Contents (parameters fitted per stack and corner by model/fit.py, stored in
// model/params/<stack>.tsv, written onto the instance by model/model.tcl):
//   conduction  each string: I = Iid/(1+sqrt(Iid/ikf)) + isr-term,
//               Iid = is*(exp(Vj/(ns*n*$vt))-1), plus series resistance rs
//               (the stack's diode law; fitted to TLP and DC I-V)
//   C(V)        charge-based: string depletion charge of ns junctions in
//               series (forward: SPICE depletion charge per junction at
//               V/ns, cj/vj/mj/fc; reverse: vjr/mr), tub charges (end tubs
//               ctub/vjs/ms, inner tubs cti/vji/mti)
//   tub diodes  SUB->SENSE and SUB->RET, the end tubs (iss, nsub, rsub), with
//               reverse breakdown (bvs, nbvs, rbd): above about bvs + 0.8 V the
//               pad tub -> SUB -> RET tub path clamps the stack (kit
//               dsub_2kv_mod bv = 10 V)
//   failure     Wunsch-Bell energy limit ("High-Voltage ESD Structures and
//               ESD Protection Concepts in Smart Power Technologies",
//               section 4.2), the stack
//               as a black box: conduction flag when the pad current
//               |I| > ion (turn-on t0 = when it first rises),
//               tw = time conducting since t0, E = integral of
//               V(SENSE,RET)*I(pad) over the conduction, Ef(tw) =
//               efa + ef0*(tw/100 ns)^mef + pss*tw (Dwyer's three regions:
//               adiabatic energy efa, the Wunsch-Bell power law, steady-state
//               power pss; efa = pss = 0 is the plain power law of that
//               book's equation 4.2); E >= Ef sets a latch that only ever
//               rises and switches an rfail (1 ohm) path SENSE-RET in.
//               failmode=0 keeps the bookkeeping but never fails.
// State lives on internal nodes (OpenVAF/ngspice do not keep hidden state
// between time steps): ntw (tw in ns), nen (E in uJ), nfl (latch 0..1).
// Operating-point outputs: failed, energy, tw, ef, power, istack.

`include "constants.vams"
`include "disciplines.vams"

module stackpad_bm(PAD, SENSE, RET, SUB);
    inout PAD, SENSE, RET, SUB;
    electrical PAD, SENSE, RET, SUB;
    electrical af, ab;          // string junction nodes (after series resistance)
    electrical ts, tr;          // end-tub junction nodes (after rsub)
    electrical ntw, nen, nfl;   // failure state: tw [ns], E [uJ], latch

    // --- geometry / fixed
    parameter real ns     = 4      from [1:64];     // diodes in series per string
    parameter real rforce = 0.033  from [0:inf);    // PAD-SENSE force metal [ohm]
    // --- forward string (SENSE -> RET)
    parameter real is_f   = 1e-16  from (0:inf);    // per-string saturation current [A]
    parameter real n_f    = 1.0    from (0.3:10);   // emission coefficient per junction
    parameter real ikf_f  = 1.0    from (0:inf);    // high-injection knee [A]
    parameter real isr_f  = 0      from [0:inf);    // recombination saturation current [A]
    parameter real rs_f   = 1.0    from (0:inf);    // string series resistance [ohm]
    parameter real cj_f   = 50e-15 from [0:inf);    // string depletion C at 0 V [F] (= per-junction cj0/ns)
    // --- backward string (RET -> SENSE)
    parameter real is_b   = 1e-16  from (0:inf);
    parameter real n_b    = 1.0    from (0.3:10);
    parameter real ikf_b  = 1.0    from (0:inf);
    parameter real isr_b  = 0      from [0:inf);
    parameter real rs_b   = 1.0    from (0:inf);
    parameter real cj_b   = 50e-15 from [0:inf);
    // --- junction C(V) shape (per junction)
    parameter real vj     = 0.66   from (0.05:5);
    parameter real mj     = 0.33   from (0.01:0.99);
    parameter real fc     = 0.5    from (0:0.95);
    // reverse-biased string: the leakage balance puts nearly all of its
    // voltage on one junction, so its C(V) has its own shape (same C at 0 V)
    parameter real vjr    = 0.66   from (0.05:50);
    parameter real mr     = 0.33   from (0.01:0.99);
    // --- n-well tubs to substrate, one per diode, 2*ns in all (charge-based).
    // End tubs (on SENSE and RET): ctub, vjs, ms.  Inner tubs, 2*(ns-1), on
    // the string nodes k = 1..ns-1: biased at V(RET) + x*V(SENSE,RET),
    // x = k/ns, their charge shared between SENSE and RET as x : 1-x (own
    // fitted shape cti, vji, mti: the real inner nodes of a reverse-biased
    // string sit near its anode end, which this division does not follow)
    parameter real ctub   = 50e-15 from [0:inf);    // end-tub C at 0 V [F]
    parameter real vjs    = 0.45   from (0.05:50);
    parameter real ms     = 0.5    from (0.01:0.99);
    parameter real cti    = 50e-15 from [0:inf);    // inner-tub C at 0 V [F]
    parameter real vji    = 0.45   from (0.05:50);
    parameter real mti    = 0.5    from (0.01:0.99);
    parameter real iss    = 1e-16  from [0:inf);    // end-tub diode saturation current [A]
    parameter real nsub   = 1.0    from (0.3:10);
    parameter real rsub   = 0.01   from (0:inf);
    parameter real bvs    = 10.0   from (0:inf);    // end-tub reverse breakdown onset [V]
    parameter real nbvs   = 1.0    from (0.01:100); // breakdown knee width (x vt)
    parameter real rbd    = 0.05   from (0:inf);    // breakdown resistance [ohm]
    // --- Wunsch-Bell failure limit
    parameter integer failmode = 1 from [0:1];      // 0: energy bookkeeping only, never fails
    parameter real ion    = 0.02   from (0:inf);    // turn-on current [A]
    parameter real efa    = 0      from [0:inf);    // adiabatic failure energy (tw -> 0) [J]
    parameter real ef0    = 1e-6   from (0:inf);    // Wunsch-Bell term at tw = 100 ns [J]
    parameter real mef    = 0.5    from [0:1];      // Wunsch-Bell term ~ tw^mef
    parameter real pss    = 0      from [0:inf);    // steady-state failure power (long tw) [W]
    parameter real twmin  = 1e-9   from (0:inf);    // Ef floor width [s]
    parameter real rfail  = 1.0    from (0:inf);    // impedance of a failed stack [ohm]
    parameter real tlatch = 20e-12 from (0:inf);    // latch time constant [s]

    // --- operating-point outputs
    (*desc="1 when the stack has failed (latched), 0 otherwise"*) real failed;
    (*desc="energy dissipated since turn-on", units="J"*) real energy;
    (*desc="effective pulse width (time conducting above ion)", units="s"*) real tw;
    (*desc="failure energy Ef(tw)", units="J"*) real ef;
    (*desc="power dissipated in the stack (SENSE to RET)", units="W"*) real power;
    (*desc="pad current PAD->SENSE", units="A"*) real istack;

    real vt, vf, vb, vts, vtr, idf, idb, qf, qb, qps, qrs, vps, vrs, x, qk;
    integer k;
    real flag, trig, fl, e;

    analog function real qdep;   // SPICE depletion charge normalised to cj0 = 1
        input vv, vjj, mm, fcc;
        real vv, vjj, mm, fcc, f1, f2, f3;
        begin
            if (vv < fcc*vjj) begin
                qdep = vjj/(1-mm)*(1-pow(1-vv/vjj, 1-mm));
            end else begin
                f1 = vjj/(1-mm)*(1-pow(1-fcc, 1-mm));
                f2 = pow(1-fcc, 1+mm);
                f3 = 1-fcc*(1+mm);
                qdep = f1 + (f3*(vv-fcc*vjj) + mm/(2*vjj)*(vv*vv-fcc*fcc*vjj*vjj))/f2;
            end
        end
    endfunction

    analog function real qstr;   // string junction charge (anode - cathode voltage vv)
        input vv, cjs, nss, vjj, mm, fcc, vjrr, mrr;
        real vv, cjs, nss, vjj, mm, fcc, vjrr, mrr;
        begin
            if (vv >= 0) qstr = cjs*nss*qdep(vv/nss, vjj, mm, fcc);
            else qstr = cjs*vjrr/(1-mrr)*(1-pow(1-vv/vjrr, 1-mrr));
        end
    endfunction

    analog function real sstep;    // smooth step: 0 for x <= 0, 1 for x >= 1, C1 in between
        input x;
        real x, y;
        begin
            y = min(max(x, 0), 1);
            sstep = y*y*(3 - 2*y);
        end
    endfunction

    analog function real softplus; // ln(1 + exp(x)), no overflow
        input x;
        real x;
        begin
            if (x > 30) softplus = x;
            else if (x < -30) softplus = exp(x);
            else softplus = ln(1 + exp(x));
        end
    endfunction

    analog function real explin;   // exp with a linear continuation above 80 (no overflow)
        input x;
        real x;
        begin
            if (x < 80) explin = exp(x);
            else explin = exp(80)*(1 + x - 80);
        end
    endfunction

    analog function real dlaw;   // diode law with high-injection knee and recombination term
        input vv, iss0, nn, ikk, isr0, nvt;
        real vv, iss0, nn, ikk, isr0, nvt, ii;
        begin
            ii = iss0*(explin(vv/(nn*nvt))-1);
            if (ii > 0) ii = ii/(1+sqrt(ii/ikk));
            dlaw = ii + isr0*(explin(vv/(2*nn*nvt))-1);
        end
    endfunction

    analog begin
        vt = $vt;
        // force metal
        I(PAD, SENSE) <+ V(PAD, SENSE)/max(rforce, 1e-6);
        // forward string: rs_f SENSE-af, junctions af-RET
        I(SENSE, af) <+ V(SENSE, af)/rs_f;
        vf = V(af, RET);
        idf = dlaw(vf, is_f, ns*n_f, ikf_f, isr_f, vt);
        qf = qstr(vf, cj_f, ns, vj, mj, fc, vjr, mr);
        I(af, RET) <+ idf + ddt(qf) + 1e-12*vf;
        // backward string: rs_b SENSE-ab, junctions RET-ab
        I(ab, SENSE) <+ V(ab, SENSE)/rs_b;
        vb = V(RET, ab);
        idb = dlaw(vb, is_b, ns*n_b, ikf_b, isr_b, vt);
        qb = qstr(vb, cj_b, ns, vj, mj, fc, vjr, mr);
        I(RET, ab) <+ idb + ddt(qb) + 1e-12*vb;
        // tubs to substrate
        vps = V(SUB, SENSE);
        vrs = V(SUB, RET);
        qps = ctub*qdep(vps, vjs, ms, fc);
        qrs = ctub*qdep(vrs, vjs, ms, fc);
        for (k = 1; k < ns; k = k + 1) begin
            x = k/ns;
            qk = 2*cti*qdep(vrs - x*V(SENSE, RET), vji, mti, fc);
            qps = qps + x*qk;
            qrs = qrs + (1 - x)*qk;
        end
        I(SUB, SENSE) <+ ddt(qps);
        I(SUB, RET)   <+ ddt(qrs);
        // end-tub diodes SUB->SENSE, SUB->RET with series resistance rsub
        I(SUB, ts) <+ V(SUB, ts)/rsub;
        I(SUB, tr) <+ V(SUB, tr)/rsub;
        // n-well/p-sub reverse breakdown (the path pad tub -> SUB -> RET tub):
        // softplus onset at bvs (knee width nbvs*vt), then 1/rbd
        vts = V(ts, SENSE);
        vtr = V(tr, RET);
        I(ts, SENSE) <+ iss*(limexp(vts/(nsub*vt)) - 1) + 1e-15*vts
                        - nbvs*vt/rbd*softplus((-vts - bvs)/(nbvs*vt));
        I(tr, RET)   <+ iss*(limexp(vtr/(nsub*vt)) - 1) + 1e-15*vtr
                        - nbvs*vt/rbd*softplus((-vtr - bvs)/(nbvs*vt));

        // --- Wunsch-Bell failure limit
        // black-box power of the stack between SENSE and RET (strings and
        // the substrate path; the force metal excluded), current at the pad
        istack = V(PAD, SENSE)/max(rforce, 1e-6);
        power = V(SENSE, RET)*istack;
        flag = sstep((abs(istack) - 0.8*ion)/(0.4*ion));
        // tw [ns]: d(tw)/dt = flag
        I(ntw) <+ ddt(1e-9*V(ntw)) - flag + 1e-18*V(ntw);
        // E [uJ]: dE/dt = P while conducting
        I(nen) <+ ddt(1e-6*V(nen)) - flag*max(power, 0) + 1e-18*V(nen);
        tw = max(V(ntw), 0)*1e-9;
        energy = max(V(nen), 0)*1e-6;
        ef = efa + ef0*pow(max(tw, twmin)/100e-9, mef) + pss*max(tw, twmin);
        e = (energy - ef)/ef;
        trig = sstep(e/0.01);
        if (failmode == 0) trig = 0;
        // latch: rises towards 1.05 while triggered and, once past 0.01,
        // completes on its own (positive feedback); it never falls
        I(nfl) <+ ddt(tlatch*V(nfl)) - max(trig, sstep((V(nfl) - 0.01)/0.04))*(1.05 - V(nfl)) + 1e-15*V(nfl);
        fl = min(max(V(nfl), 0), 1);
        failed = fl;
        I(SENSE, RET) <+ fl*V(SENSE, RET)/rfail;
    end
endmodule
