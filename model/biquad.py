from dataclasses import dataclass

import numpy as np


def lag(s, pole_hz):
    """First-order lag 1 / (1 + s / wp) of a node pole at pole_hz."""
    return 1.0 / (1.0 + s / (2 * np.pi * pole_hz))


@dataclass(frozen=True)
class Follower:
    """Current follower from f to z, Iz = -alpha If, where If enters f and Iz leaves z.

    alpha is the DC tracking and pole_hz the node pole that gives the follower the same
    phase near the filter pole. The input is Rf in series with Lf, since xcg's gate line
    lets its gate follow f as the frequency rises. copies holds the DC
    tracking of the z copies, which share the follower's pole. noise is the follower's
    input-referred current noise density.
    """

    alpha: float
    pole_hz: float
    rf: float
    lf: float
    copies: dict
    noise: float = 0.0

    def tracking(self, s, copy=None):
        """alpha(s) of the z output, or of one of its copies."""
        alpha = self.alpha if copy is None else self.copies[copy]
        return alpha * lag(s, self.pole_hz)

    def input_impedance(self, s):
        """Zf(s) = Rf + s Lf."""
        return self.rf + s * self.lf

    def share(self, s, shunt):
        """Share 1 / (1 + Zf Ysh) of a node's current that enters the follower, with shunt Ysh beside it."""
        return 1.0 / (1.0 + self.input_impedance(s) * shunt)


@dataclass(frozen=True)
class Transconductor:
    """Pair from z to the x outputs, Ixp = gamma_p gm Vz and Ixn = -gamma_n gm Vz.

    outputs maps each x output to its DC tracking gamma, a magnitude, and to the node pole
    of its load and sinking diode near the filter pole. Rz and Cz load z. noise is the
    pair's current noise density at an x output, referred to z as a voltage by gamma gm.
    """

    gm: float
    outputs: dict
    rz: float
    cz: float
    noise: float = 0.0

    def output(self, s, name):
        """gamma gm (s) of one x output, as a magnitude."""
        gamma, pole_hz = self.outputs[name]
        return gamma * self.gm * lag(s, pole_hz)

    def z_admittance(self, s):
        """1 / Rz + s Cz of the z node, without the integrating capacitor."""
        return 1.0 / self.rz + s * self.cz

    def input_noise(self):
        """The pair's noise as a voltage at z, from its xp1 output."""
        gamma, _ = self.outputs["xp1"]
        return self.noise / (gamma * self.gm)


@dataclass(frozen=True)
class Biquad:
    """The three-CFTA biquad of the core with the non-ideal terms of its blocks.

    CFTA1 and CFTA2 integrate on C1 at n1 and C2 at n2, each capacitor returning to fref
    through its lead. CFTA3 passes the current that enters iin into f2. shunt gives the
    conductance and capacitance at iin, f1 and f2 beside the followers, and wire the drawn
    core's capacitance at n1 and n2.
    """

    followers: tuple
    pairs: tuple
    c1: float
    c2: float
    lead: float
    shunt: dict
    wire: dict

    def integrator(self, s, number):
        """Y(s) of z node n1 or n2, the capacitor through its lead beside 1 / Rz + s Cz."""
        capacitor = self.c1 if number == 1 else self.c2
        branch = 1.0 / (self.lead + 1.0 / (s * capacitor))
        return self.pairs[number - 1].z_admittance(s) + s * self.wire[f"n{number}"] + branch

    def terms(self, s):
        """The loop's terms at s: Y1, Y2, the followers' effective tracking a and the x outputs' g.

        a is each follower's alpha(s) times the share of its node's current that it takes.
        """
        shares = [follower.share(s, self.shunt_admittance(s, node))
                  for follower, node in zip(self.followers, ("f1", "f2", "iin"))]
        a1, a2, a3 = [follower.tracking(s) * share for follower, share in zip(self.followers, shares)]
        pair1, pair2 = self.pairs
        return {"y1": self.integrator(s, 1), "y2": self.integrator(s, 2), "a1": a1, "a2": a2, "a3": a3,
                "gp1": pair1.output(s, "xp1"), "gp2": pair2.output(s, "xp1"), "gn2": pair2.output(s, "xn1"),
                "shares": shares}

    def shunt_admittance(self, s, node):
        conductance, capacitance = self.shunt[node]
        return conductance + s * capacitance

    def state(self, frequency, at_iin=1.0, at_f1=0.0, at_f2=0.0, at_lp=0.0):
        """The loop's state for currents injected into iin, f1 and f2 and at the LP output.

        D = Y1 Y2 + a2 a3 gn2 Y1 + a1 a2 a3 gp1 gp2 is Eq. (13) of the paper for this
        connection, where CFTA1's xp1 output feeds back at iin and every z output is
        inverting. With Y = sC it gives w0^2 = a1 a2 a3 gp1 gp2 / (C1 C2) and
        w0 / Q = a2 a3 gn2 / C2. Node currents N3 into iin, N2 into f2 and N1 into f1 follow from
        N3 = I3 + gp1 V1 - gn2 V2, N2 = I2 - a3 N3, N1 = I1 + gp2 V2,
        Y2 V2 = -a2 N2 and Y1 V1 = -a1 N1, which solve to
        V2 D = a2 a3 Y1 I3 - a1 a2 a3 gp1 I1 - a2 Y1 I2 and V1 = -a1 (I1 + gp2 V2) / Y1.
        """
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        t = self.terms(s)
        y1, y2, a1, a2, a3 = t["y1"], t["y2"], t["a1"], t["a2"], t["a3"]
        gp1, gp2, gn2 = t["gp1"], t["gp2"], t["gn2"]
        d = y1 * y2 + a2 * a3 * gn2 * y1 + a1 * a2 * a3 * gp1 * gp2
        v2 = (a2 * a3 * y1 * at_iin - a1 * a2 * a3 * gp1 * at_f1 - a2 * y1 * at_f2) / d
        v1 = -a1 * (at_f1 + gp2 * v2) / y1
        n3 = at_iin + gp1 * v1 - gn2 * v2
        n2 = at_f2 - a3 * n3
        return {"s": s, "v1": v1, "v2": v2, "n3": n3, "n2": n2, "at_lp": at_lp, "shares": t["shares"]}

    def outputs(self, state):
        """The six output currents of a state.

        LP, BP and BPN are x outputs of CFTA1 and CFTA2. HP is CFTA2's zc1 copy, and BR and
        AP add CFTA3's z copies to x outputs of the other two.
        """
        s, v1, v2, n3, n2 = state["s"], state["v1"], state["v2"], state["n3"], state["n2"]
        share2, share3 = state["shares"][1], state["shares"][2]
        follower2, follower3 = self.followers[1], self.followers[2]
        pair1, pair2 = self.pairs
        return {
            "lp": -pair1.output(s, "xn1") * v1 + state["at_lp"],
            "bp": pair2.output(s, "xp2") * v2,
            "bpn": -pair2.output(s, "xn2") * v2,
            "hp": -follower2.tracking(s, "zc1") * share2 * n2,
            "br": pair1.output(s, "xp2") * v1 - follower3.tracking(s, "zc1") * share3 * n3,
            "ap": pair1.output(s, "xp3") * v1 + pair2.output(s, "xp3") * v2
                  - follower3.tracking(s, "zc2") * share3 * n3,
        }

    def responses(self, frequency):
        """The six output currents per unit input current at iin."""
        return self.outputs(self.state(frequency))

    def input_noise(self, frequency):
        """Input-referred current noise density at the LP output, from the blocks' own noise.

        Each follower's noise enters its f node and each pair's noise sits at its z node as
        a voltage e, which adds gp1 e1 at iin and -gn1 e1 at the LP output for CFTA1, and
        -gn2 e2 at iin and gp2 e2 at f1 for CFTA2. The sources are taken as uncorrelated.
        """
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        follower1, follower2, follower3 = self.followers
        pair1, pair2 = self.pairs
        e1, e2 = pair1.input_noise(), pair2.input_noise()
        sources = [
            ({"at_iin": follower3.noise}, "cfta3 follower"),
            ({"at_iin": 0.0, "at_f1": follower1.noise}, "cfta1 follower"),
            ({"at_iin": 0.0, "at_f2": follower2.noise}, "cfta2 follower"),
            ({"at_iin": pair1.output(s, "xp1") * e1, "at_lp": -pair1.output(s, "xn1") * e1}, "cfta1 pair"),
            ({"at_iin": -pair2.output(s, "xn1") * e2, "at_f1": pair2.output(s, "xp1") * e2}, "cfta2 pair"),
        ]
        signal = np.abs(self.responses(frequency)["lp"])
        shares = {}
        for injection, name in sources:
            shares[name] = np.abs(self.outputs(self.state(frequency, **injection))["lp"]) / signal
        total = np.sqrt(sum(value ** 2 for value in shares.values()))
        return total, shares


def ideal(gm1, gm2, c1, c2):
    """The ideal biquad of Eq. (9): unit tracking, no node poles and no parasitics."""
    follower = Follower(alpha=1.0, pole_hz=np.inf, rf=0.0, lf=0.0, copies={"zc1": 1.0, "zc2": 1.0})
    outputs = {name: (1.0, np.inf) for name in ("xp1", "xp2", "xp3", "xn1", "xn2")}
    pairs = tuple(Transconductor(gm=gm, outputs=outputs, rz=np.inf, cz=0.0) for gm in (gm1, gm2))
    shunt = {node: (0.0, 0.0) for node in ("iin", "f1", "f2")}
    return Biquad(followers=(follower,) * 3, pairs=pairs, c1=c1, c2=c2, lead=0.0, shunt=shunt,
                  wire={"n1": 0.0, "n2": 0.0})
