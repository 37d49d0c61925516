"""Process corners, as the kit's Liberty names them."""
from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    lib: str        # section of cornerMOSlv.lib
    vdd: float      # V
    temp: float     # C

    @property
    def liberty_name(self) -> str:
        v = f"{self.vdd:.2f}".replace(".", "p")
        t = f"m{-self.temp:.0f}" if self.temp < 0 else f"{self.temp:.0f}"
        return f"lessonfab_{self.name}_{v}V_{t}C"


CORNERS = {
    "typ": Corner("typ", "mos_tt", 1.20, 25),
    "slow": Corner("slow", "mos_ss", 1.08, 125),
    "fast": Corner("fast", "mos_ff", 1.32, -40),
}
