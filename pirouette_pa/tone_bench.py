"""Single-tone transients of pa_top through the sign-off's header and netlist, one folder a bench."""

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

from . import drive_budget, power, single_tone
from .records import RecordError, figure_lines, read_transient

STOP_S = 25e-9
STEP_S = 1e-12
LARGEST_STEP_S = 2e-12
RAMP_CYCLES = 2

OUTPUT = "v(rf_out)"
VDD_CURRENT = "i(vvdd)"
DRAINS = ["v(xdut.xcore.pwr_out_p)", "v(xdut.xcore.pwr_out_n)"]
GATES = ["v(xdut.xcore.xpower.gate_p)", "v(xdut.xcore.xpower.gate_n)"]
DRIVER_DRAINS = ["v(xdut.xcore.drv_out_p)", "v(xdut.xcore.drv_out_n)"]

# power-stage inputs and the lead currents flowing into them
GATE_FEEDS = [("v(xdut.xcore.pwr_in_p)", "l.xdut.xcore.lgate_p#branch"),
              ("v(xdut.xcore.pwr_in_n)", "l.xdut.xcore.lgate_n#branch")]
VECTORS = ([OUTPUT, VDD_CURRENT, "i(vvdd_logic)", "i(viref_rail)"] + DRAINS + GATES + DRIVER_DRAINS
           + [name for pair in GATE_FEEDS for name in pair])

# Drive budget: the power stage's ports in pa_core, the driver and drain leads
# with their current leaving the stage, and the two supply leads. The driver's
# output is taken at its drains, so the 0.2 Ohm of its leads falls in the
# interstage's loss.
STAGE = "xdut.xcore.xpower"
STAGE_PORTS = {"in_p": "xdut.xcore.stage_in_p", "in_n": "xdut.xcore.stage_in_n",
               "out_p": "xdut.xcore.stage_out_p", "out_n": "xdut.xcore.stage_out_n"}
DRIVER_FEEDS = [("v(xdut.xcore.drv_out_p)", "l.xdut.xcore.ldrv_p#branch"),
                ("v(xdut.xcore.drv_out_n)", "l.xdut.xcore.ldrv_n#branch")]
DRAIN_FEEDS = [("v(xdut.xcore.pwr_out_p)", "l.xdut.xcore.lout_p#branch"),
               ("v(xdut.xcore.pwr_out_n)", "l.xdut.xcore.lout_n#branch")]

# the stage's own pins, behind the resistance of its drawn paths in pa_core
GATE_PINS = [("v(xdut.xcore.stage_in_p)", "l.xdut.xcore.lgate_p#branch"),
             ("v(xdut.xcore.stage_in_n)", "l.xdut.xcore.lgate_n#branch")]
DRAIN_PINS = [("v(xdut.xcore.stage_out_p)", "l.xdut.xcore.lout_p#branch"),
              ("v(xdut.xcore.stage_out_n)", "l.xdut.xcore.lout_n#branch")]
STAGE_SUPPLY = "l.xdut.lsupply#branch"
DRIVER_SUPPLY = "l.xdut.xcore.lfeed#branch"

# pa_top with its supplies, reference and enables, as every deck of a tone bench has it
SETUP = """\
.include {header}
.include {netlist}
.include {pa_top}

xdut rf_in rf_out vdd {vss} vdd_logic iref vthreshold en_bias en_driver en_power bias_ready pa_top
{ground}{probes}
* supplies, threshold and reference current
.include {supplies}
.include {reference}

* enables held on, bias_ready into a flop input
ren_bias vdd_logic en_bias 1k
ren_driver vdd_logic en_driver 1k
ren_power vdd_logic en_power 1k
cbias_ready bias_ready 0 5f
"""

TRANSIENT = """\
* pa_top single tone at 2.44 GHz, {input_dbm:.4f} dBm available{title} ({label})
{setup}
* 50 Ohm source {shape}, and the load
bsource source 0 v = {amplitude:.9g}*{envelope}*sin({omega:.9g}*time)
rsource source rf_in 50
{load}

.save {saves}
.tran {step:g} {stop:g} 0 {largest:g}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata {record} {vectors}
.endc
.end
"""

FAILURE_MARKS = ("timestep too small", "simulation(s) aborted", "error:", "fatal")


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"{Path(sys.argv[0]).stem}: {name} is not set")
    return value


class ToneBench:
    # Load on rf_out, and the inductance between the macro's vss and the ground
    # that the supplies and the RF source and load return to (0: vss is that ground)
    load = "rload rf_out 0 50"
    ground_lead_h = 0.0
    drive_budget = False

    def __init__(self, log_name):
        self.folder = Path(environment("SIGNOFF_DIR")).resolve()
        root = Path.cwd()
        self.header = (root / environment("SIGNOFF_HEADER")).resolve()
        self.netlist = (root / environment("SIGNOFF_NETLIST")).resolve()
        self.pa_top = (root / "spice" / "pa_top.spice").resolve()
        self.supply_file = (root / "benches" / "supplies.spice").resolve()
        self.reference = (root / "benches" / "reference.spice").resolve()
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.vdd_logic = float(environment("SIGNOFF_VDD_LOGIC"))
        self.supplies = {VDD_CURRENT: self.vdd, "i(vvdd_logic)": self.vdd_logic,
                         "i(viref_rail)": self.vdd}
        self.cpu_seconds = []
        self.vectors = list(VECTORS)
        self.budget = None
        self.probes = ""
        if self.drive_budget:
            try:
                self.add_drive_budget()
            except RecordError as error:
                sys.exit(f"{Path(sys.argv[0]).stem}: {error}")
        self.log = open(self.folder / log_name, "w")

    def vss(self):
        return "vss_macro" if self.ground_lead_h > 0 else "0"

    def add_drive_budget(self):
        """Branch copies of the power stage beside it, and the vectors of the budget."""
        cell = drive_budget.read_cell(self.netlist)
        node_of = drive_budget.node_of_stage(cell, STAGE_PORTS, STAGE)
        copies = drive_budget.probes(cell, node_of, self.vss())
        self.probes = "\n* copies of the power stage's input branches, for the drive budget\n" + copies.text
        self.budget = single_tone.BudgetVectors(DRIVER_FEEDS, DRAIN_FEEDS, STAGE_SUPPLY, DRIVER_SUPPLY,
                                                copies.pairs, GATE_PINS, DRAIN_PINS)
        for name in self.budget.vectors:
            if name not in self.vectors:
                self.vectors.append(name)

    def note(self, text):
        print(text, file=self.log, flush=True)
        print(text, file=sys.stderr, flush=True)

    def setup(self):
        vss = self.vss()
        ground = f"lground vss_macro 0 {self.ground_lead_h:g}\n" if self.ground_lead_h > 0 else ""
        return SETUP.format(header=self.header, netlist=self.netlist, pa_top=self.pa_top,
                            supplies=self.supply_file, reference=self.reference, vss=vss, ground=ground,
                            probes=self.probes)

    def deck(self, label, input_dbm, load=None, vectors=None, stop=STOP_S, removal=None):
        """A single-tone deck, ramped up over RAMP_CYCLES, and down over one cycle from removal if given."""
        period = 1 / single_tone.TONE_HZ
        envelope = f"min(time/{RAMP_CYCLES * period:.9g},1)"
        title, shape = "", "ramped over two cycles"
        if removal is not None:
            envelope += f"*max(min(({removal:.9g}-time)/{period:.9g}+1,1),0)"
            title, shape = f", removed at {removal:g} s", "ramped up over two cycles and down over one"
        vectors = self.vectors if vectors is None else vectors
        return TRANSIENT.format(
            label=label, input_dbm=input_dbm, title=title, shape=shape, setup=self.setup(),
            load=self.load if load is None else load, amplitude=power.source_amplitude(input_dbm),
            envelope=envelope, omega=2 * math.pi * single_tone.TONE_HZ, saves=" ".join(vectors),
            step=STEP_S, stop=stop, largest=LARGEST_STEP_S, record=f"{label}.txt",
            vectors=" ".join(vectors))

    def evaluator(self, name):
        """One tone point for a secant search on the input power, numbered name_1, name_2 and so on."""
        count = 0

        def evaluate(input_dbm):
            nonlocal count
            count += 1
            point = self.simulate(f"{name}_{count}", input_dbm)
            self.note(f"{name} {count}: input {input_dbm:.4f} dBm, output {point.output_dbm:.4f} dBm,"
                      f" gain {point.gain_db:.4f} dB, cpu {self.cpu_seconds[-1]:.1f} s")
            return point.output_dbm, point

        return evaluate

    def run_deck(self, label, text, record):
        """Run one deck in the bench's folder and fail on any ngspice error."""
        deck = self.folder / f"{label}.sp"
        log = self.folder / f"{label}.log"
        deck.write_text(text)
        (self.folder / record).unlink(missing_ok=True)

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        run = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=self.folder,
                             stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_seconds.append(after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime)

        text = log.read_text(errors="replace").lower() if log.exists() else ""
        marks = [mark for mark in FAILURE_MARKS if mark in text]
        if run.returncode != 0 or marks:
            raise RuntimeError(f"{label}: ngspice exit {run.returncode} {marks}, see {log}")
        return self.folder / record

    def simulate(self, label, input_dbm):
        record = self.run_deck(label, self.deck(label, input_dbm), f"{label}.txt")
        time, traces = read_transient(record, self.vectors)
        return single_tone.measure_point(time, traces, input_dbm, OUTPUT, self.supplies,
                                         VDD_CURRENT, DRAINS, GATES, stop=STOP_S,
                                         driver_drains=DRIVER_DRAINS, gate_feeds=GATE_FEEDS,
                                         budget=self.budget)


def run_bench(bench_class):
    """Run a tone bench and print its figures, or note the failure and exit 1."""
    bench = bench_class()
    try:
        figures = bench.run()
    except (RuntimeError, RecordError, ValueError) as error:
        bench.note(f"{Path(sys.argv[0]).stem}: {error}")
        sys.exit(1)
    bench.log.close()
    print("\n".join(figure_lines(figures)))
