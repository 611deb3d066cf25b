"""Runs, cache hits, worker seconds and ngspice seconds, summed over jobs."""

from dataclasses import dataclass


@dataclass
class Tally:
    runs: int = 0
    hits: int = 0
    seconds: float = 0.0
    spice_seconds: float = 0.0

    def add(self, result):
        """Adds one job's result, a dict or an object; a figure that it lacks counts as zero."""
        if isinstance(result, Tally):
            found = vars(result)
        elif isinstance(result, dict):
            found = result
        else:
            found = {name: getattr(result, name, 0) for name in ("runs", "hits", "seconds", "spice_seconds")}
        self.runs += found.get("runs", 0)
        self.hits += found.get("hits", 0)
        self.seconds += found.get("seconds", 0.0)
        self.spice_seconds += found.get("spice_seconds", 0.0)
        return self

    def rounded(self):
        return {"runs": self.runs, "cache_hits": self.hits, "worker_seconds": round(self.seconds, 2),
                "spice_seconds": round(self.spice_seconds, 2)}
