# ---------------------------------------------------------------------------
# hedgedrail/upset/study.py  --  critical charges of every struck node of a cell
# ---------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

from hedgedrail.catalogue import CELLS, SUPPLIES
from hedgedrail.characterise.errors import CharacteriseError
from hedgedrail.characterise.netlist import read_netlist
from hedgedrail.characterise.pool import clean, processes, run_pool

from . import strike
from .cases import CASES
from .search import ChargeSearch


@dataclass(frozen=True)
class NodeResult:
    cell: str
    case: str
    state: str
    node: str
    polarity: str
    sense: str
    qcrit_fc: float | None     # None: no upset up to the search's top charge
    qglitch_fc: float | None   # least charge that moves an output across VDD / 2
    qboth_fc: float | None     # least charge with both outputs high (dual-rail cells)
    step_ps: float
    runs: int
    fallbacks: int             # runs that needed a fallback solver setting


def struck_nodes(netlist, cell):
    """Inner nets and outputs of the extracted cell, supplies and inputs aside."""
    entry = CELLS[cell]
    inner = [net for net in read_netlist(netlist, entry).nets if net.upper() not in SUPPLIES]
    return [*inner, *entry.outputs]


def _state(case, name):
    for state in case.states:
        if state.name == name:
            return state
    raise CharacteriseError(f"case {case.name} has no state {name}")


def _settle_job(job):
    deck, case_name, state_name, nodes, folder = job
    case = CASES[case_name]
    clean(folder)
    return strike.settle(deck, case, _state(case, state_name), nodes, folder)


def _search_job(job):
    deck, case_name, state_name, node, polarity, sense, folder = job
    case = CASES[case_name]
    state = _state(case, state_name)
    clean(folder)
    with strike.Striker(deck, case, state, node, sense, folder) as striker:
        search = ChargeSearch(striker.strike)
        qcrit = search.least(lambda outcome: outcome.upset)
        qglitch = search.least(lambda outcome: outcome.crossed or outcome.upset)
        qboth = search.least(lambda outcome: outcome.both_high) if case.dual_rail else None
    return NodeResult(deck.cell, case_name, state_name, node, polarity, sense, qcrit, qglitch, qboth,
                      deck.step * 1e12, len(search.outcomes),
                      sum(outcome.solver > 0 for outcome in search.outcomes.values()))


def run_cell(deck, netlist, polarities, case_names, folder, workers=None):
    """(results, nodes with no figure) of the given cases of one cell."""
    folder = Path(folder)
    nodes = struck_nodes(netlist, deck.cell)
    known = {name.lower(): value for name, value in polarities.items()}
    missing = [node for node in nodes if node.lower() not in known]

    cases = [CASES[name] for name in case_names]
    for case in cases:
        if case.cell != deck.cell:
            raise CharacteriseError(f"case {case.name} is a case of {case.cell}, not {deck.cell}")
    settle_jobs = [(deck, case.name, state.name, nodes, folder / f"{case.name}_{state.name}_settle")
                   for case in cases for state in case.states]
    levels = run_pool(_settle_job, settle_jobs, workers or processes())

    search_jobs = []
    for (_, case_name, state_name, _, _), volts in zip(settle_jobs, levels):
        for node in nodes:
            if node.lower() in known:
                polarity = known[node.lower()]
                sense = strike.direction(polarity, volts[node] > deck.vdd / 2)
                search_jobs.append((deck, case_name, state_name, node, polarity, sense,
                                    folder / f"{case_name}_{state_name}_{node.lower()}"))
    results = run_pool(_search_job, search_jobs, workers or processes())
    without = [(case.name, state.name, node) for case in cases for state in case.states for node in missing]
    return results, without
