"""How well each joining rule rebuilds whole tables from the check draws, which run at every entry but the unseen
ones."""

import numpy as np

from .. import FlowError, surrogate
from . import record as records

CLASS_NUMBER = records.CLASS_NUMBER


def rule_check(vectors_mv, arrays, grids, options):
    """{class: {rule name: figures}} of each joining rule on the check draws: RMS and worst error in ps over the
    entries that the rule does not model, per table."""
    found = {}
    check = records.KINDS.index("check")
    for kind in ("delay", "constraint"):
        if kind not in options:
            raise FlowError(f"no joining rule of the {kind} tables is given")
        rows = np.flatnonzero((arrays["run_kind"] == check) & (arrays["run_class"] == CLASS_NUMBER[kind]))
        if not len(rows):
            raise FlowError(f"the record has no check draws of the {kind} tables, so no rule can be judged")
        pairs = [(int(arrays["run_vector"][row]), tuple(arrays["run_entry"][row])) for row in rows]
        if len(set(pairs)) != len(pairs):
            raise FlowError(f"the record runs a {kind} check draw twice at one entry")
        draws = sorted(set(arrays["run_vector"][rows].tolist()))
        tables = surrogate.CLASS_TABLES[kind]
        full = np.full((len(draws), len(tables), surrogate.GRID, surrogate.GRID), np.nan)
        for row in rows:
            index = tuple(arrays["run_entry"][row])
            full[draws.index(arrays["run_vector"][row]), :, index[0], index[1]] = \
                arrays["aged_ps"][row] - arrays["fresh_ps"][row]
        found[kind] = {}
        for name, rule in options[kind].items():
            modelled, weights = surrogate.rule_matrix(rule, grids[kind])
            judged = [index for index in surrogate.every_entry()
                      if index not in modelled and index not in surrogate.UNSEEN_ENTRIES]
            missing = [index for index in modelled + judged if index not in surrogate.UNSEEN_ENTRIES
                       and np.isnan(full[:, :, index[0], index[1]]).any()]
            if missing:
                raise FlowError(f"the record's check draws miss {kind} entry {missing[0]}")

            # A rule that models every seen entry is judged by leaving out, one at a time, each entry whose
            # eight neighbours are seen.
            local = not judged
            if local:
                judged = [(row, column) for row, column in surrogate.every_entry()
                          if 0 < row < surrogate.GRID - 1 and 0 < column < surrogate.GRID - 1
                          and all((row + a, column + b) not in surrogate.UNSEEN_ENTRIES
                                  for a in (-1, 0, 1) for b in (-1, 0, 1))]
            figures = {"modelled": len(modelled), "judged": len(judged), "left_out": local, "tables": {}}
            for number, table in enumerate(tables):
                values = full[:, number]
                if local:
                    errors = np.array([surrogate.local_cross(values, row, column) - values[:, row, column]
                                       for row, column in judged])
                else:
                    at_modelled = np.array([[values[draw, row, column] for row, column in modelled]
                                            for draw in range(len(draws))])
                    joined = surrogate.join(weights, at_modelled)
                    errors = np.array([joined[:, row, column] - values[:, row, column] for row, column in judged])
                figures["tables"][table] = {"rms_ps": float(np.sqrt(np.mean(errors ** 2))),
                                            "worst_ps": float(np.max(np.abs(errors)))}
            found[kind][name] = figures
    return found




def lines(checked):
    """Report lines of rule_check's figures, with each rule's modelled entries."""
    found = []
    for kind, options in checked.items():
        for name, figures in options.items():
            worst = max(item["worst_ps"] for item in figures["tables"].values())
            how = "each left out in turn" if figures.get("left_out") else "unmodelled"
            found.append(f"{kind} rule {name}: {figures['modelled']} modelled entries, judged at {figures['judged']} "
                         f"{how}, worst {worst:.3f} ps")
            for table, item in figures["tables"].items():
                found.append(f"    {table:16s} RMS {item['rms_ps']:.3f} ps, worst {item['worst_ps']:.3f} ps")
    return found
