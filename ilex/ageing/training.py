"""Training runs of the surrogate and its fit from the committed training record.

Check draws run at every entry but the unseen ones and measure how well each joining rule rebuilds a whole
table. Designed runs put each device alone at fixed levels and each strong pair at its 99th percentile, and
sampled runs take draws of the methods, all at the modelled entries. Each run is one vector at one entry of one
class of table.
"""

import hashlib
import json
from pathlib import Path

import numpy as np

from .. import FlowError, cells, config as flowconfig, kit, outputs, spice, surrogate, wrap
from ..characterise import bench as benches, search
from . import aged, record as records, rules

PS = 1e-12
CLASS_NUMBER = records.CLASS_NUMBER


def fresh_tables(config, corner, cell_name):
    """{table: 7 by 7 array in ps} of the fresh run, which every shift is taken against."""
    path = Path(config["build"]) / "fresh" / corner / f"{cell_name}.json"
    if not path.is_file():
        raise FlowError(f"{path} not found; the fresh step comes first")
    tables = json.loads(path.read_text()).get("tables_ps")
    if not isinstance(tables, dict) or set(tables) != set(aged.TABLES):
        raise FlowError(f"{path}: tables_ps must hold exactly {', '.join(aged.TABLES)}")
    found = {table: np.asarray(values, dtype=float) for table, values in tables.items()}
    for table, values in found.items():
        if values.shape != (surrogate.GRID, surrogate.GRID) or not np.isfinite(values).all():
            raise FlowError(f"{path}: {table} is not a finite {surrogate.GRID} by {surrogate.GRID} table")
    return found


def ageing_record(config, corner, cell_name):
    path = Path(config["build"]) / "ageing" / corner / f"{cell_name}.json"
    if not path.is_file():
        raise FlowError(f"{path} not found; the ageing step comes first")
    return json.loads(path.read_text())


def draw_sets(config, corner, cell_name, devices):
    """{"configuration|case|method": (draws, devices) in V} of the ageing step, and the mean shifts as a set of
    their own."""
    found = ageing_record(config, corner, cell_name)
    draws_path = Path(config["build"]) / "ageing" / corner / f"{cell_name}-draws.npz"
    if not draws_path.is_file():
        raise FlowError(f"{draws_path} not found; the ageing step comes first")
    rows = []
    for name, configuration in found["configurations"].items():
        for case, figures in configuration["cases"].items():
            rows.append([figures["devices"][device]["shift_mv"] * 1e-3 for device in devices])
    with np.load(draws_path) as stored:
        sets = {key: stored[key] for key in sorted(stored.files)}
    for key, values in sets.items():
        if values.ndim != 2 or values.shape[1] != len(devices):
            raise FlowError(f"{draws_path}: draw set {key} has shape {values.shape}, not (draws, {len(devices)})")
    sets["mean"] = np.asarray(rows)
    return sets


def axes(header):
    """{class of table: its two lists of index values} in the header's units."""
    _, delay_axes = benches.delay_template(header)
    _, constraint_axes = benches.template(header, benches.CONSTRAINT_VARIABLES)
    return {"delay": [list(map(float, values)) for values in delay_axes],
            "constraint": [list(map(float, values)) for values in constraint_axes]}


def joining_rules(config, grids):
    """{class: (modelled entries, weights)} of the configured joining rules."""
    settings = config["surrogate"]
    found = {}
    for kind in ("delay", "constraint"):
        modelled, weights = surrogate.rule_matrix(settings[f"{kind}_rule"], grids[kind])
        if set(modelled) & set(surrogate.UNSEEN_ENTRIES):
            raise FlowError(f"the {kind} rule models an unseen entry")
        found[kind] = (modelled, weights)
    return found


# Levels and draws

def levels(pooled, box, quantiles):
    """(devices, levels) designed shifts in V: each device's box edges and its pooled draws' quantiles, rising."""
    pooled = np.asarray(pooled, dtype=float)
    low, high = (np.asarray(edge, dtype=float) for edge in box)
    inner = np.quantile(pooled, quantiles, axis=0).T
    found = np.hstack([low[:, None], inner, high[:, None]])
    if not (np.diff(found, axis=1) > 0).all():
        raise FlowError("the designed levels of a device do not rise from its box's low edge to its high edge")
    return found


def check_draws(sets, count):
    """count draws from the upper tails of the random sets, in turn: from each set the draw nearest the 99th
    percentile of its summed shift."""
    keys = [key for key in sets if key != "mean"]
    found = []
    for number in range(count):
        values = sets[keys[number % len(keys)]]
        total = values.sum(axis=1)
        found.append(values[int(np.argmin(np.abs(total - np.quantile(total, 0.99))))])
    return found


def sampled_draws(sets, count, seed):
    """count draws of the random sets, in turn, each picked with one generator."""
    keys = [key for key in sets if key != "mean"]
    generator = np.random.default_rng(seed)
    return [sets[keys[number % len(keys)]][generator.integers(len(sets[keys[number % len(keys)]]))]
            for number in range(count)]


class Setting:
    """What every training and fitting step shares for one cell and corner."""

    def __init__(self, config, corner, cell_name):
        self.config, self.corner, self.cell_name = config, corner, cell_name
        self.description = cells.find(cell_name)
        self.netlist, self.paths = benches.netlists(config, cell_name)
        self.header = kit.cell_header(flowconfig.kit_path(config, "liberty", corner), cell_name)
        self.devices = [device.name for device in self.netlist.devices]
        self.fresh_ps = fresh_tables(config, corner, cell_name)
        self.workers = config["simulation"]["workers"]
        self.runs = Path(config["build"]) / "runs" / f"training-{corner}-{cell_name}"
        self.out = Path(config["build"]) / "surrogate" / corner
        self.grids = axes(self.header)
        self.rules = joining_rules(config, self.grids)
        self.record_path = Path(config["surrogate"]["record"].format(cell=cell_name, corner=corner))

    def bench_with(self, vector):
        words = wrap.instance_parameters(self.netlist, dict(zip(self.devices, (float(value) for value in vector))))
        return benches.make_bench(self.config, self.corner, self.description, self.netlist, self.paths["wrapped"],
                                  self.header, words)

    def fresh_at(self, kind, index):
        return [float(self.fresh_ps[table][index]) for table in surrogate.CLASS_TABLES[kind]]


# the code and decks that measure an aged run
MEASUREMENT = ("characterise/*.py", "decks/*.sp", "ageing/aged.py", "wrap.py", "spice.py")


def measurement_digest():
    """sha256 over the code and decks of an aged run."""
    root = Path(__file__).resolve().parent.parent
    digest = hashlib.sha256()
    for pattern in MEASUREMENT:
        for path in sorted(root.glob(pattern)):
            digest.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


class Plan:
    """Runs waiting to be made: each a shift vector at one entry of one class, with its start."""

    def __init__(self, setting):
        self.setting = setting
        self.vectors, self.runs = [], []

    def vector(self, values):
        self.vectors.append(np.asarray(values, dtype=float))
        return len(self.vectors) - 1

    def add(self, kind, vector, table_class, index, start_ps=None):
        self.runs.append({"kind": kind, "vector": vector, "class": table_class, "entry": tuple(index),
                          "start_ps": start_ps})

    def jobs(self, runs):
        setting, found = self.setting, []
        points = {}
        for run in runs:
            index = run["entry"]
            if index not in points:
                points[index] = aged.entries(setting.header, [index])
            predicted = {}
            if run["class"] == "constraint":
                predicted = {index: {table: value * PS for table, value in
                                     zip(aged.CONSTRAINT_TABLES, run["start_ps"])}}
            found.append((aged.measure, (setting.bench_with(self.vectors[run["vector"]]), setting.description,
                                         points[index], predicted, surrogate.CLASS_TABLES[run["class"]])))
        return found

    def key(self, run):
        start = None if run["start_ps"] is None else [round(float(value), 9) for value in run["start_ps"]]
        vector = [round(float(value) * 1e3, 9) for value in self.vectors[run["vector"]]]
        return hashlib.sha256(json.dumps([vector, run["class"], list(run["entry"]), start]).encode()).hexdigest()

    def make(self, label, first=0, may_fail=()):
        """Run every run from `first` on; a failed run fails the step, naming it, unless it is of a kind in
        may_fail, in which case it is kept as failed, with its error, and left out of every fit.

        Runs already made with the same vector, entry, class and start are taken from the runs folder's store,
        which holds only runs of the same simulation settings, fresh tables and measurement code, so that an
        interrupted training goes on where it stopped."""
        setting = self.setting
        store_path = setting.runs / "made.json"
        stamp = hashlib.sha256(json.dumps([setting.config["simulation"], {table: values.tolist() for table, values
                                                                           in setting.fresh_ps.items()},
                                           measurement_digest()], sort_keys=True).encode()).hexdigest()
        store = {}
        if store_path.is_file():
            found = json.loads(store_path.read_text())
            if found.get("stamp") == stamp:
                store = found["runs"]
        waiting = [run for run in self.runs[first:] if self.key(run) not in store]
        for run in self.runs[first:]:
            if "failed" in store.get(self.key(run), {}) and run["kind"] not in may_fail:
                waiting.append(run)
        jobs = self.jobs(waiting)
        results = spice.run_all(jobs, setting.runs / label.replace(" ", "-"), setting.workers,
                                f"{setting.cell_name} {setting.corner} training: {label}")
        errors = [f"{waiting[number]['kind']} run at {waiting[number]['entry']}: {error}"
                  for number, (_, error, _) in enumerate(results) if error and waiting[number]["kind"] not in may_fail]
        for run, (value, error, seconds) in zip(waiting, results):
            if error:
                if run["kind"] in may_fail:
                    store[self.key(run)] = {"failed": error.splitlines()[0], "cpu_s": seconds}
                continue
            found = value["values"][run["entry"]]
            store[self.key(run)] = {"aged_ps": [found[table] / PS for table in surrogate.CLASS_TABLES[run["class"]]],
                                    "transients": value["constraint_transients"], "cpu_s": seconds}
        outputs.publish({store_path: json.dumps({"stamp": stamp, "runs": store}) + "\n"})
        if errors:
            raise FlowError(f"training {label}: {len(errors)} of {len(jobs)} runs failed; " + "; ".join(errors[:5]))
        for run in self.runs[first:]:
            run.update(store[self.key(run)])

    def made(self):
        """records.Runs of the runs made so far, failed ones left out."""
        return records.Runs(np.array(self.vectors) * 1e3, self.arrays())

    def failed(self):
        """[run] of the runs kept as failed."""
        return [run for run in self.runs if "failed" in run]

    def arrays(self):
        made = [run for run in self.runs if "aged_ps" in run]
        count = len(made)
        found = {"run_vector": np.array([run["vector"] for run in made], dtype=np.int32),
                 "run_entry": np.array([run["entry"] for run in made], dtype=np.int8).reshape(count, 2),
                 "run_class": np.array([CLASS_NUMBER[run["class"]] for run in made], dtype=np.int8),
                 "run_kind": np.array([records.KINDS.index(run["kind"]) for run in made], dtype=np.int8),
                 "aged_ps": np.array([run["aged_ps"] for run in made]),
                 "fresh_ps": np.array([self.setting.fresh_at(run["class"], run["entry"]) for run in made]),
                 "start_ps": np.array([run["start_ps"] if run["start_ps"] is not None else [np.nan] * 4
                                       for run in made], dtype=float),
                 "transients": np.array([run["transients"] for run in made], dtype=np.int16),
                 "cpu_s": np.array([run["cpu_s"] for run in made])}
        return found


def choose(changes, settings, kind):
    """{table: curved devices} at one entry from its one-device changes."""
    return {table: surrogate.strong_devices(found, settings["curve_share"], settings["curve_devices"][kind])
            for table, found in changes.items()}


def screened(changes, count):
    """The count devices with the largest one-device change on any table at any screening entry, in device
    order of first appearance. changes is [{table: {device: change in ps}}], one per screening entry."""
    sizes = {}
    for at_entry in changes:
        for table_changes in at_entry.values():
            for device, change in table_changes.items():
                sizes[device] = max(sizes.get(device, 0.0), abs(change))
    ranked = sorted(sizes, key=lambda device: -sizes[device])
    return ranked[:count]


def interactions(runs, kind, index, devices):
    """{pair: {table: interaction in ps}} at one entry: each screen run less its two one-device runs, all
    against the zero run."""
    ones = runs.one_device_changes(kind, index, devices)
    _, zero, _ = runs.select(kind, index, ["zero"])
    vectors, changes, _ = runs.select(kind, index, ["screen"])
    found = {}
    for vector, change in zip(vectors, changes):
        moved = [devices[int(number)] for number in np.flatnonzero(vector)]
        if len(moved) != 2:
            raise FlowError(f"a screen run of {kind} at {index} moves {len(moved)} devices, not 2")
        first, second = moved
        if first not in ones[surrogate.CLASS_TABLES[kind][0]] or second not in ones[surrogate.CLASS_TABLES[kind][0]]:
            raise FlowError(f"the screen run of {first} and {second} at {index} has no one-device run of each")
        found[(first, second)] = {table: float(change[number] - zero[0][number] - ones[table][first]
                                               - ones[table][second])
                                  for number, table in enumerate(surrogate.CLASS_TABLES[kind])}
    return found


def pick_pairs(found, floor, count):
    """{table: [pair]}: the pairs whose measured interaction on a table reaches floor (ps) at some screening
    entry, at most count pairs over the class, the strongest first. found is {entry: {pair: {table: ps}}}."""
    strength = {}
    tables = []
    for at_entry in found.values():
        for pair, by_table in at_entry.items():
            tables = tables or list(by_table)
            strength[pair] = max(strength.get(pair, 0.0), max(abs(value) for value in by_table.values()))
    kept = sorted((pair for pair, size in strength.items() if size >= floor),
                  key=lambda pair: (-strength[pair], pair))[:count]
    return {table: [pair for pair in kept
                    if any(abs(at_entry[pair][table]) >= floor for at_entry in found.values() if pair in at_entry)]
            for table in tables}


def screened_pairs(runs, kind, settings, devices):
    """{table: [pair]} of one class from the record's screen runs."""
    screen = settings["pair_screen"]
    found = {tuple(index): interactions(runs, kind, tuple(index), devices) for index in screen["entries"][kind]}
    return pick_pairs(found, screen["floor_ps"][kind], screen["count"][kind])


def movers(changes, share):
    """Devices that move some table by at least `share` of its largest change at some screening entry."""
    found = set()
    for at_entry in changes:
        for table_changes in at_entry.values():
            found |= set(surrogate.strong_devices(table_changes, share, len(table_changes)))
    return found


def train(config, corner, cell_name, ageing_paths):
    """Every training run; writes the training record."""
    made_by = records.commit()
    setting = Setting(config, corner, cell_name)
    settings = config["surrogate"]
    devices = setting.devices
    sets = draw_sets(config, corner, cell_name, devices)
    box = ageing_record(config, corner, cell_name)["training_box"]
    low = np.array([box[device]["low_mv"] for device in devices]) * 1e-3
    high = np.array([box[device]["high_mv"] for device in devices]) * 1e-3
    designed = levels(np.vstack(list(sets.values())), (low, high), settings["quantiles"])
    top = list(settings["quantiles"]).index(settings["pair_quantile"]) + 1
    plan = Plan(setting)
    modelled = {kind: setting.rules[kind][0] for kind in ("delay", "constraint")}
    seen = [index for index in surrogate.every_entry() if index not in surrogate.UNSEEN_ENTRIES]
    screening = [tuple(entry) for entry in settings["screening_entries"]]
    pair_entries = {kind: [tuple(entry) for entry in settings["pair_screen"]["entries"][kind]]
                    for kind in ("delay", "constraint")}
    if not set(pair_entries["constraint"]) <= set(screening) or not set(pair_entries["delay"]) <= set(modelled["delay"]):
        raise FlowError("the pair screen's setup and hold entries must be screening entries, and its delay entries "
                        "modelled delay entries, where every device runs alone")
    zero = plan.vector(np.zeros(len(devices)))
    alone, pair_vectors = {}, {}

    def single(device, level):
        if (device, level) not in alone:
            vector = np.zeros(len(devices))
            vector[device] = designed[device, level]
            alone[(device, level)] = plan.vector(vector)
        return alone[(device, level)]

    def double(pair):
        key = tuple(sorted(devices.index(device) for device in pair))
        if key not in pair_vectors:
            vector = np.zeros(len(devices))
            for device in key:
                vector[device] = designed[device, top]
            pair_vectors[key] = plan.vector(vector)
        return pair_vectors[key]

    def fresh_start(index):
        return setting.fresh_at("constraint", index)

    def pair_start(kind, index, pair, changes):
        if kind == "delay":
            return None
        return [fresh + changes[table][pair[0]] + changes[table][pair[1]]
                for fresh, table in zip(fresh_start(index), aged.CONSTRAINT_TABLES)]

    # the delay tables' check draws, and every device alone at its pair level at every modelled delay entry and
    # at the constraint tables' screening entries
    for vector in check_draws(sets, settings["check_draws"]["delay"]):
        number = plan.vector(vector)
        for index in seen:
            plan.add("check", number, "delay", index)
    for kind, indices in (("delay", modelled["delay"]), ("constraint", screening)):
        for index in indices:
            start = fresh_start(index) if kind == "constraint" else None
            plan.add("zero", zero, kind, index, start)
            for device in range(len(devices)):
                plan.add("one", single(device, top), kind, index, start)
    plan.make("delay check draws and one-device screening")

    # the pair screen: every pair among the devices that move a table most at a pair screening entry
    first = len(plan.runs)
    for kind in ("delay", "constraint"):
        changes = {index: plan.made().one_device_changes(kind, index, devices) for index in pair_entries[kind]}
        strongest = screened(list(changes.values()), settings["pair_screen"]["devices"])
        for index in pair_entries[kind]:
            for pair in surrogate.pairs_of(sorted(strongest, key=devices.index)):
                plan.add("screen", double(pair), kind, index, pair_start(kind, index, pair, changes[index]))
    plan.make("pair screen", first, may_fail=("screen",))
    pairs = {kind: screened_pairs(plan.made(), kind, settings, devices) for kind in ("delay", "constraint")}
    chosen_pairs = {kind: sorted({pair for found in pairs[kind].values() for pair in found})
                    for kind in ("delay", "constraint")}
    for kind in ("delay", "constraint"):
        print(f"{cell_name} {corner} {kind} pairs by measured interaction: "
              + (", ".join(f"{first} with {second}" for first, second in chosen_pairs[kind]) or "none"), flush=True)

    # the devices that move setup or hold alone at every constraint entry, in waves outward from the first
    # screening entry, each started from its changes at the entries of earlier waves
    screened_changes = {index: plan.made().one_device_changes("constraint", index, devices) for index in screening}
    moving = sorted(movers(screened_changes.values(), settings["curve_share"]), key=devices.index)
    places, shape = grid_places(modelled["constraint"])
    seed = places[screening[0]]
    made_changes = dict(screened_changes)

    def one_start(index, name):
        share = (index[0] + index[1]) / (2 * (surrogate.GRID - 1))
        start = []
        for fresh, table in zip(fresh_start(index), aged.CONSTRAINT_TABLES):
            known = {places[other]: changes[table][name] for other, changes in made_changes.items()
                     if other in places and name in changes[table]}
            predicted = wave_prediction(places[index], known, shape, seed)
            if predicted is None:
                predicted = ((1 - share) * screened_changes[screening[0]][table][name]
                             + share * screened_changes[screening[-1]][table][name])
            start.append(fresh + predicted)
        return start

    waves = {}
    for index in modelled["constraint"]:
        if index not in screening:
            waves.setdefault(sum(abs(place - origin) for place, origin in zip(places[index], seed)), []).append(index)

    def level_start(kind, index, name, level, changes):
        """A constraint level run's start: the device's change at its pair level scaled as at the nearest entry
        of an earlier wave where it ran at that level, or by the level alone."""
        device = devices.index(name)
        share = np.full(len(surrogate.CLASS_TABLES[kind]), designed[device, level] / designed[device, top])
        nearest = sorted((sum(abs(a - b) for a, b in zip(places[other], places[index])), other)
                         for other in made_levels if (name, level) in made_levels[other])
        if nearest:
            other = nearest[0][1]
            alone = np.array([made_changes[other][table][name] for table in surrogate.CLASS_TABLES[kind]])
            found = made_levels[other][(name, level)]
            share = np.where(np.abs(alone) > LEAST_CHANGE_PS, found / np.where(alone == 0, 1.0, alone), share)
        base = np.array(setting.fresh_at(kind, index))
        return list(base + share * np.array([changes[table][name] for table in surrogate.CLASS_TABLES[kind]]))

    def designed_runs(kind, index):
        changes = plan.made().one_device_changes(kind, index, devices)
        curved = choose(changes, settings, kind)
        for name in sorted({device for found in curved.values() for device in found}, key=devices.index):
            device = devices.index(name)
            for level in range(designed.shape[1]):
                if level == top:
                    continue
                start = level_start(kind, index, name, level, changes) if kind == "constraint" else None
                plan.add("level", single(device, level), kind, index, start)
        # the screen runs stand for the chosen pairs at the pair screening entries
        if index in pair_entries[kind]:
            return
        for pair in chosen_pairs[kind]:
            if pair[0] in changes[surrogate.CLASS_TABLES[kind][0]] and pair[1] in changes[surrogate.CLASS_TABLES[kind][0]]:
                plan.add("pair", double(pair), kind, index, pair_start(kind, index, pair, changes))

    # Each batch runs the devices alone at one wave's entries and the levels and pairs of the wave before, so
    # that every start reads entries already made. The delay tables' levels and pairs fill the first batch.
    made_levels = {}
    every_wave = {}
    for index in modelled["constraint"]:
        every_wave.setdefault(sum(abs(place - origin) for place, origin in zip(places[index], seed)), []).append(index)
    for wave in range(max(every_wave) + 2):
        first = len(plan.runs)
        for index in waves.get(wave, []):
            plan.add("zero", zero, "constraint", index, fresh_start(index))
            for name in moving:
                plan.add("one", single(devices.index(name), top), "constraint", index, one_start(index, name))
        for index in every_wave.get(wave - 1, []):
            designed_runs("constraint", index)
        if wave == 0:
            for index in modelled["delay"]:
                designed_runs("delay", index)
            plan.make("delay levels and pairs", first)
        else:
            plan.make(f"constraint one-device runs of wave {wave}, levels and pairs of wave {wave - 1}", first,
                      may_fail=("level",))
        runs = plan.made()
        for index in waves.get(wave, []):
            made_changes[index] = runs.one_device_changes("constraint", index, devices)
        for index in every_wave.get(wave - 1, []):
            made_levels[index] = level_changes(runs, "constraint", index, devices, designed)

    # sampled draws at each modelled entry and the constraint tables' check draws at every entry but the unseen
    # ones, each started from the devices' own curves, joined across entries by the rule where it has no curves
    first = len(plan.runs)
    counts = settings["sampled_per_entry"]
    curves = {kind: {index: device_curves(plan, kind, index) for index in modelled[kind]}
              for kind in ("delay", "constraint")}

    def curve_start(kind, index, vector):
        if kind == "delay":
            return None
        base = np.array(setting.fresh_at(kind, index))
        return list(base + sum(curve(vector[device]) for device, curve in curves[kind][index].items()))

    for kind in ("delay", "constraint"):
        drawn = iter(sampled_draws(sets, counts[kind] * len(modelled[kind]), settings["seed"] + CLASS_NUMBER[kind]))
        for index in modelled[kind]:
            for _ in range(counts[kind]):
                vector = next(drawn)
                plan.add("sampled", plan.vector(vector), kind, index, curve_start(kind, index, vector))
    _, weights = setting.rules["constraint"]
    for vector in check_draws(sets, settings["check_draws"]["constraint"]):
        number = plan.vector(vector)
        predicted = np.array([np.array(curve_start("constraint", index, vector)) - setting.fresh_at("constraint", index)
                              for index in modelled["constraint"]])
        joined = surrogate.join(weights, predicted.T)
        for index in seen:
            plan.add("check", number, "constraint", index,
                     list(np.array(fresh_start(index)) + joined[:, index[0], index[1]]))
    plan.make("sampled and check draws", first)

    options = {kind: dict(settings[f"{kind}_options"]) for kind in ("delay", "constraint")}
    checked = rules.rule_check(np.array(plan.vectors) * 1e3, plan.arrays(), setting.grids, options)
    report = setting.out / f"{cell_name}-rules.txt"
    outputs.publish({report: f"# Generated by python -m ilex training --config {config['path']}: joining rules on "
                             "the check draws.\n" + "\n".join(rules.lines(checked)) + "\n"})
    print("\n".join(rules.lines(checked)), flush=True)

    digest, inputs = records.digest_inputs(config, corner, ageing_paths)
    cost = {kind: {table_class: {"runs": sum(1 for run in plan.runs if run["kind"] == kind
                                             and run["class"] == table_class),
                                 "transients": sum(run.get("transients", 0) for run in plan.runs
                                                   if run["kind"] == kind and run["class"] == table_class),
                                 "cpu_s": round(sum(run["cpu_s"] for run in plan.runs
                                                    if run["kind"] == kind and run["class"] == table_class), 1)}
                   for table_class in ("delay", "constraint")}
            for kind in records.KINDS}
    meta = {"cell": cell_name, "corner": corner, "generated_by": f"python -m ilex training --config {config['path']}",
            "commit": made_by, "digest": digest, "inputs": inputs, "devices": devices,
            "designed_range_mv": {device: [float(designed[number, 0]) * 1e3, float(designed[number, -1]) * 1e3]
                                  for number, device in enumerate(devices)},
            "levels_mv": {device: [float(value) * 1e3 for value in designed[number]]
                          for number, device in enumerate(devices)},
            "settings": {key: settings[key] for key in DESIGN_KEYS},
            "rules": {kind: settings[f"{kind}_rule"] for kind in ("delay", "constraint")},
            "failed_runs": [{"kind": run["kind"], "class": run["class"], "entry": list(run["entry"]),
                             "shifts_mv": {devices[device]: float(plan.vectors[run["vector"]][device]) * 1e3
                                           for device in np.flatnonzero(plan.vectors[run["vector"]])},
                             "error": run["failed"]} for run in plan.failed()],
            "ngspice": cost}
    vectors_mv = np.array(plan.vectors) * 1e3
    outputs.publish(records.write(setting.record_path, meta, vectors_mv, plan.arrays()))
    return setting.record_path


DESIGN_KEYS = ("quantiles", "pair_quantile", "screening_entries", "pair_screen", "curve_share", "curve_devices",
               "sampled_per_entry", "check_draws", "seed")


# a one-device change smaller than this gives no ratio to scale a level's start by
LEAST_CHANGE_PS = 0.01


def level_changes(runs, kind, index, devices, designed):
    """{(device, level): {table: change in ps against the zero run}} of the level runs made at one entry."""
    _, zero, _ = runs.select(kind, index, ["zero"])
    vectors, changes, _ = runs.select(kind, index, ["level"])
    found = {}
    for vector, change in zip(vectors * 1e-3, changes):
        device = int(np.flatnonzero(vector)[0])
        level = int(np.argmin(np.abs(designed[device] - vector[device])))
        found[(devices[device], level)] = change - zero[0]
    return found


def grid_places(entries):
    """({entry: (row, column) among the entries' own rows and columns}, (rows, columns))."""
    rows = sorted({index[0] for index in entries})
    columns = sorted({index[1] for index in entries})
    return {index: (rows.index(index[0]), columns.index(index[1])) for index in entries}, (len(rows), len(columns))


def wave_prediction(place, known, shape, seed):
    """A value at place from the values known at places nearer the seed, by the fresh search's rules (the plane
    through a square's three other corners, or the parabola or line along the seed's row or column), or None
    where a place that the rule reads is not known."""
    try:
        found = search.predict(place, known, shape, seed)
    except FlowError:
        return None
    return None if found is None else found[0]


def device_curves(plan, kind, index):
    """{device: shift in V -> change (4,) in ps} of the devices with one-device runs at this entry, through
    zero and every level run there, linear between them and flat beyond them."""
    runs = plan.made()
    _, zero, _ = runs.select(kind, index, ["zero"])
    vectors, changes, _ = runs.select(kind, index, ["one", "level"])
    found = {}
    for vector, change in zip(vectors * 1e-3, changes):
        device = int(np.flatnonzero(vector)[0])
        found.setdefault(device, [(0.0, np.zeros(4))]).append((float(vector[device]), change - zero[0]))

    def curve(points):
        points = sorted(points, key=lambda point: point[0])
        shifts = np.array([point[0] for point in points])
        values = np.array([point[1] for point in points])
        return lambda shift: np.array([np.interp(shift, shifts, values[:, column]) for column in range(4)])

    return {device: curve(points) for device, points in found.items()}
