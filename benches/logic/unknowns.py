# Every output of pll_ctrl, as the reset test samples them
OUTPUTS = (
    "reg_rdata", "band", "cp_trim", "cp_en", "pfd_hold", "force", "ladder_code", "trim_tap",
    "vco_en", "mon_en", "mon_chop", "mon_test", "mon_swap", "mon_clk", "lock", "loss_of_lock",
)


def unknown_bits(text):
    """Bits of a sampled value, as the simulator prints it, that are neither 0 nor 1."""
    if not isinstance(text, str) or not text:
        raise ValueError(f"not a sampled value: {text!r}")
    return sum(1 for bit in text if bit not in "01")


class UnknownCount:
    """Samples with an X or Z bit, kept for each output."""

    def __init__(self, outputs=OUTPUTS):
        if not outputs:
            raise ValueError("no outputs to count")
        self.samples = {name: 0 for name in outputs}
        self.taken = 0
        self.first = {}

    def sample(self, values, when):
        """Count one sample of every output; values maps each output to its printed value."""
        missing = [name for name in self.samples if name not in values]
        if missing:
            raise ValueError("sample lacks " + ", ".join(missing))
        self.taken += 1
        for name in self.samples:
            if unknown_bits(values[name]):
                self.samples[name] += 1
                self.first.setdefault(name, when)

    @property
    def outputs(self):
        """Outputs that were unknown in one sample or more."""
        return sorted(name for name, count in self.samples.items() if count)

    def merge(self, other):
        for name, count in other.samples.items():
            self.samples[name] = self.samples.get(name, 0) + count
            if name in other.first:
                self.first.setdefault(name, other.first[name])
        self.taken += other.taken
