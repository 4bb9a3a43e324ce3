"""The circuit a user puts an op-amp in: a source on inp and a non-inverting feedback network.

The source drives inp from the common mode through R_S, C_S, or R_S in parallel with C_S
(a sensor's output impedance; its far end is the common mode). The feedback network is R_G
from inn to the common mode and R_F from out to inn, gain 1 + R_F / R_G; at gain 1 a
follower, out shorted to inn and no R_G. Nodes are the closed-loop benches' own: `cm` the
common mode, `sn` the source's far end (where `Vin`, the source the .ac and .noise analyses
name, sits), `inp`, `inn`, `out`.

Every value is checked once, here, with the project's SI rules (chopflow.current_noise.parse_si):
a refusal names the argument and says why, and nothing is built from a refused value.

    ClosedLoopNetwork.parse("1Meg || 50p", gain=10, rg="20k")
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from .current_noise import parse_si_unit

# a resistance or capacitance outside these is almost surely a unit misread ('50p' given alone
# reads as a resistance of 50 pOhm): refused, with the way to write what was meant
R_RANGE_OHM = (1.0, 1e12)
C_RANGE_F = (1e-18, 1e-3)
# a ratio R_F/R_G this close to a whole gain is that gain (the card's %g keeps six digits)
GAIN_REL_TOL = 1e-6


class NetworkError(ValueError):
    """A value the closed loop cannot be built from; the message starts with the argument."""


def _value(arg: str, text, want: str) -> float:
    """A resistance ('ohm') or capacitance ('f') from text or a number; the unit letters, if
    any, must say the same."""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        value, unit = float(text), ""
    else:
        try:
            value, unit = parse_si_unit(text)
        except ValueError as e:
            raise NetworkError(f"{arg}: {e}") from None
    if unit not in ("", want):
        names = {"ohm": "a resistance (Ohm)", "f": "a capacitance (F)"}
        raise NetworkError(f"{arg}: {text!r} is written as {names.get(unit, repr(unit))}, "
                           f"{arg} is {names[want]}")
    if not math.isfinite(value) or value <= 0:
        raise NetworkError(f"{arg}: {text!r} must be a positive finite value")
    lo, hi = R_RANGE_OHM if want == "ohm" else C_RANGE_F
    if not lo <= value <= hi:
        hint = (" (a capacitance needs its unit or the 'R || C' form: '50pF', '1Meg || 50p')"
                if want == "ohm" else " (the second term of 'R || C' is C_S; a resistance alone needs its "
                "unit there: '2kOhm')")
        raise NetworkError(f"{arg}: {value:g} {'Ohm' if want == 'ohm' else 'F'} lies outside "
                           f"{lo:g} to {hi:g}{hint}")
    return value


def parse_source(text: str, arg: str = "--source") -> tuple[float | None, float]:
    """(R_S or None, C_S or 0) from 'R', 'C' or 'R || C'. A term with a unit says what it is
    ('50pF', '1MegOhm'); without one, the first term of 'R || C' is R_S, the second C_S, and a
    term alone is R_S."""
    if not isinstance(text, str) or not text.strip():
        raise NetworkError(f"{arg}: empty: give R_S, C_S or 'R_S || C_S' (e.g. '1Meg || 50p')")
    terms = [t.strip() for t in text.split("||")]
    if len(terms) > 2 or any(not t for t in terms):
        raise NetworkError(f"{arg}: {text!r}: give R_S, C_S or 'R_S || C_S' (one resistor, one capacitor)")
    rs, cs = None, 0.0
    for k, term in enumerate(terms):
        try:
            _, unit = parse_si_unit(term)
        except ValueError as e:
            raise NetworkError(f"{arg}: {e}") from None
        kind = {"ohm": "ohm", "f": "f"}.get(unit) or ("ohm" if k == 0 else "f")
        if kind == "ohm":
            if rs is not None:
                raise NetworkError(f"{arg}: {text!r} holds two resistors: give one R_S")
            rs = _value(arg, term, "ohm")
        else:
            if cs:
                raise NetworkError(f"{arg}: {text!r} holds two capacitors: give one C_S")
            cs = _value(arg, term, "f")
    return rs, cs


@dataclass(frozen=True)
class ClosedLoopNetwork:
    """inp behind R_S || C_S from the common mode; R_F out-inn, R_G inn-cm (gain >= 2), or a
    follower (gain 1: rg_ohm None, rf_ohm 0)."""
    rs_ohm: float | None
    cs_f: float
    gain: float
    rg_ohm: float | None
    rf_ohm: float

    def __post_init__(self):
        if self.rs_ohm is None and not self.cs_f:
            raise NetworkError("--source: no element: give R_S, C_S or 'R_S || C_S'")
        if self.gain == 1:
            if self.rg_ohm is not None or self.rf_ohm != 0:
                raise NetworkError("--gain: 1 is a follower (out shorted to inn): give no --rg or --rf")
        elif self.rg_ohm is None or not self.rf_ohm > 0:
            raise NetworkError(f"--gain: {self.gain:g} needs R_G and R_F")

    @classmethod
    def parse(cls, source, gain=None, rg=None, rf=None) -> "ClosedLoopNetwork":
        """From the command line's words: the source ('R', 'C', 'R || C'), the gain, R_G, and
        R_F (default (gain - 1) R_G; given alone with R_G, it sets the gain). Gain 1: a follower."""
        rs, cs = parse_source(source)
        if gain is not None:
            try:
                g = float(parse_si_unit(gain)[0] if isinstance(gain, str) else gain)
            except ValueError as e:
                raise NetworkError(f"--gain: {e}") from None
            if not math.isfinite(g) or g < 1:
                raise NetworkError(f"--gain: {gain!r}: a non-inverting gain is 1 or more")
        else:
            g = None
        rg_ohm = _value("--rg", rg, "ohm") if rg is not None else None
        rf_ohm = _value("--rf", rf, "ohm") if rf is not None else None
        if g is None:
            if rg_ohm is None or rf_ohm is None:
                raise NetworkError("--gain: give the gain, or both --rg and --rf")
            g = 1 + rf_ohm / rg_ohm
        if g == 1:
            if rg_ohm is not None or rf_ohm is not None:
                raise NetworkError("--gain: 1 is a follower (out shorted to inn): give no --rg or --rf")
            return cls(rs, cs, 1.0, None, 0.0)
        if rg_ohm is None:
            raise NetworkError(f"--rg: gain {g:g} needs R_G (R_F follows from the gain, or give --rf)")
        if rf_ohm is None:
            rf_ohm = (g - 1) * rg_ohm
        elif abs(1 + rf_ohm / rg_ohm - g) > GAIN_REL_TOL * g:
            raise NetworkError(f"--rf: R_F {rf_ohm:g} with R_G {rg_ohm:g} gives gain {1 + rf_ohm / rg_ohm:g}, "
                               f"not --gain {g:g}")
        return cls(rs, cs, g, rg_ohm, rf_ohm)

    def need_resistive_source(self, why: str) -> None:
        """Refuses a source with no resistor where the caller needs one, saying why."""
        if self.rs_ohm is None:
            raise NetworkError(f"--source: C_S alone ({self.cs_f:g} F) has no resistive path: {why}")

    def source_cards(self, noisy: bool = False) -> str:
        """inp's drive: `Vin` from the common mode to sn, then R_S and C_S from sn to inp.
        R_S noiseless unless noisy (a bench that plays its noise adds a source of its own)."""
        cards = ["Vin sn cm dc 0 ac 1"]
        if self.rs_ohm is not None:
            cards.append(f"Rs sn inp {self.rs_ohm:g}" + ("" if noisy else " noisy=0"))
        if self.cs_f:
            cards.append(f"Cs sn inp {self.cs_f:g}")
        return "\n".join(cards)

    def feedback_cards(self, noisy: bool = True) -> str:
        """R_F out-inn and R_G inn-cm (noiseless unless noisy); at gain 1 out shorted to inn."""
        if self.gain == 1:
            return "Vshort_rf out inn 0"
        flag = "" if noisy else " noisy=0"
        return f"Rf out inn {self.rf_ohm:g}{flag}\nRg inn cm {self.rg_ohm:g}{flag}"

    def resistors(self) -> list:
        """(card name, plus node, minus node, Ohm) of the feedback network's resistors."""
        if self.gain == 1:
            return []
        return [("rf", "out", "inn", self.rf_ohm), ("rg", "inn", "cm", self.rg_ohm)]

    def load_ohm(self) -> float:
        """R_F + R_G on the output to the common mode; none (inf) for a follower."""
        return math.inf if self.gain == 1 else self.rf_ohm + self.rg_ohm

    def source_impedance(self, freq_hz):
        """Z_S of the source at freq_hz (complex, Ohm); C_S alone has no value at 0 Hz."""
        import numpy as np
        f = np.asarray(freq_hz, float)
        y = (1 / self.rs_ohm if self.rs_ohm is not None else 0.0) + 2j * math.pi * f * self.cs_f
        return 1 / y

    @property
    def label(self) -> str:
        """A short name for folders and JSON keys: '1meg_50p_g10_rg20k', '10k_g5_rg2k'."""
        def eng(x):
            for scale, s in ((1e6, "meg"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"),
                             (1e-12, "p"), (1e-15, "f")):
                if x >= scale * (1 - 1e-9):
                    return f"{x / scale:g}{s}".replace(".", "d")
            return f"{x:g}".replace(".", "d")
        parts = [eng(self.rs_ohm)] if self.rs_ohm is not None else []
        if self.cs_f:
            parts.append(eng(self.cs_f))
        parts.append(f"g{self.gain:g}".replace(".", "d"))
        if self.gain != 1:
            parts.append("rg" + eng(self.rg_ohm))
        return "_".join(parts)

    def describe(self) -> str:
        src = " || ".join(x for x in ((f"R_S {self.rs_ohm:g} Ohm" if self.rs_ohm is not None else ""),
                                      (f"C_S {self.cs_f:g} F" if self.cs_f else "")) if x)
        net = ("a follower (out shorted to inn)" if self.gain == 1 else
               f"R_G {self.rg_ohm:g} Ohm, R_F {self.rf_ohm:g} Ohm")
        return f"source {src}; gain {self.gain:g}, {net}"
