from dataclasses import dataclass


@dataclass(frozen=True)
class Bisection:
    """Control lines that bisect the split of a trip point inside one ngspice process.

    Every step is one transient from the operating point, so that no decision is remembered. A
    split that has not decided at one stop time is run again to the next, and one still undecided
    at the last fails the run with a line that starts with label. The bench must hold a source or
    element that apply sets from the vector split, and the outputs out and outb."""
    label: str
    range_v: float
    steps: int
    stops_s: tuple
    max_step_s: float

    @property
    def resolution_v(self):
        return 2 * self.range_v / 2 ** self.steps

    @staticmethod
    def full(vdd):
        """Sets $full, the swing below which the outputs have not decided."""
        return [f"let full = {vdd / 2:g}", "set full = \"$&full\""]

    def _decision(self, stop):
        return [
            f"  tran {self.max_step_s:g} {stop:g} 0 {self.max_step_s:g}",
            "  let last = length(time) - 1",
            "  let swing = v(out)[last] - v(outb)[last]",
            "  set swing = \"$&swing\"",
            "  destroy all",
        ]

    def failures(self, output):
        """The lines of the ngspice output that report a failed bisection."""
        return [line.strip() for line in output.splitlines() if line.startswith(f"{self.label}:")]

    def lines(self, name, apply):
        """Bisects the trip point of name and prints it as trip_NAME_mv."""
        retries = []
        for stop in self.stops_s[1:]:
            retries += ["  if abs($swing) lt $full", *self._decision(stop), "  end"]
        return [
            f"* trip point of {name}",
            "let failed = 0",
            f"let lo = {-self.range_v}",
            f"let hi = {self.range_v}",
            "let step = 0",
            f"while step lt {self.steps}",
            "  let split = (lo + hi) / 2",
            *apply,
            *self._decision(self.stops_s[0]),
            *retries,
            "  if abs($swing) lt $full",
            f"    echo \"{self.label}: no decision for {name} at a split of $&split V\"",
            "    let failed = 1",
            "    break",
            "  end",
            "  if $swing gt 0",
            "    let hi = split",
            "  else",
            "    let lo = split",
            "  end",
            "  let step = step + 1",
            "end",
            "if failed eq 0",
            f"  if hi ge {self.range_v}",
            f"    echo \"{self.label}: the trip point of {name} lies above {self.range_v * 1e3:g} mV\"",
            "    let failed = 1",
            "  end",
            f"  if lo le {-self.range_v}",
            f"    echo \"{self.label}: the trip point of {name} lies below {-self.range_v * 1e3:g} mV\"",
            "    let failed = 1",
            "  end",
            "end",
            "if failed eq 0",
            f"  let trip_{name}_mv = (lo + hi) / 2 * 1e3",
            f"  print trip_{name}_mv",
            "end",
        ]
