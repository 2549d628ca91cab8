import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent / "helpers"))
from continuous_spiral import continuous_spiral  # noqa: E402
from edge_trace import ROUTES, edge_trace  # noqa: E402

from towpath.studies import lvs_study  # noqa: E402


def continuous_spirals(kit):
    """The continuous spiral with its LB lead on each top metal, which inductor2 does not allow."""
    return [continuous_spiral(lead=lead, name=f"continuous_{lead.lower()}", kit=kit) for lead in ("TopMetal1", "TopMetal2")]


def edge_traces(kit):
    """The gate line's spiral with a trace from LB along the IND outline, half inside it, on each route."""
    gate, _ = lvs_study.line_spirals()
    return [edge_trace(gate, route=route, kit=kit) for route in ROUTES]


def wrong_geometries(kit):
    return continuous_spirals(kit) + edge_traces(kit)


if __name__ == "__main__":
    sys.exit(lvs_study.main(wrong=wrong_geometries))
