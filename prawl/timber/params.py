"""timber/params.toml: clock, group size and the variants (element + generator, k, c per corner)."""
import tomllib
from dataclasses import dataclass

from . import EXTRACTED, PARAMS

CORNERS = ("ff", "tt", "ss")   # -40, 27, 125 C


@dataclass(frozen=True)
class Variant:
    name: str
    element: str
    generator: str
    k: int
    tb: int
    b_ns: dict      # corner -> interval ends (flip-flop: k values; latch: end of TB, c)
    dq_ns: dict     # corner -> declared borrowed-data delay (Q by interval end + dq)
    hold_ns: dict = None    # corner -> stated hold bound: no data later than it is taken

    def hold(self, corner: str) -> float:
        if not self.hold_ns or corner not in self.hold_ns:
            raise KeyError(f"{PARAMS}: [variant.{self.name}] states no hold bound for {corner} "
                           f"(python -m prawl.timber --calibrate)")
        return self.hold_ns[corner]

    @property
    def latch(self) -> bool:
        return self.element.startswith("TBLAT")

    def dq(self, corner: str) -> float:
        return self.dq_ns[corner]

    def c(self, corner: str) -> float:
        return self.b_ns[corner][-1]

    def bounds(self, corner: str) -> list[float]:
        """Declared ends of the intervals 1..k (ns after the edge); the latch: [end of TB, c]."""
        return list(self.b_ns[corner])

    def ideal(self, corner: str) -> list[float]:
        """Ideal interval ends j*c/k (latch: tb*c/k and c)."""
        c = self.c(corner)
        if self.latch:
            return [self.tb * c / self.k, c]
        return [j * c / self.k for j in range(1, self.k + 1)]

    @property
    def levels(self) -> list[int]:
        """Select levels of a flip-flop (thermometer S1 S2 = level); the latch has one."""
        if self.latch:
            return [0]
        return [0, 1, 2]


def load() -> dict:
    with open(PARAMS, "rb") as f:
        return tomllib.load(f)


def keys(extracted: bool = EXTRACTED) -> tuple[str, str, str]:
    """The declared-ends, dq and hold-bound tables of the netlists in use: the hand CDL's, or
    the extracted cells' (b_ns_pex, dq_ns_pex, hold_ns_pex; the CDL values until the first
    extracted calibration)."""
    return ("b_ns_pex", "dq_ns_pex", "hold_ns_pex") if extracted else ("b_ns", "dq_ns", "hold_ns")


def variants(extracted: bool = EXTRACTED) -> dict[str, Variant]:
    """The variants; declared ends that do not ascend are refused (c is the last of them)."""
    p = load()
    kb, kd, kh = keys(extracted)
    out = {n: Variant(n, v["element"], v["generator"], v["k"], v["tb"],
                      {c: list(b) for c, b in v.get(kb, v["b_ns"]).items()},
                      dict(v.get(kd, v["dq_ns"])), dict(v.get(kh, {})))
           for n, v in p["variant"].items()}
    for v in out.values():
        for corner, b in v.b_ns.items():
            if not b or any(y <= x for x, y in zip(b, b[1:])):
                raise ValueError(f"{PARAMS}: [variant.{v.name}] declared ends at {corner} {b} do not ascend")
    return out
