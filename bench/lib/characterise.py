"""Block simulations at one corner that give the phase-domain model its parameters.

Every run starts from this corner's own operating point or from the state of an earlier run of
the same bench, so nothing is shared between benches.
"""

import os
import re
import resource
import time
from pathlib import Path

import numpy as np

from bench.lib import measure, rawfile, spice
from bench.lib.bands import fastest

F_REF = 100e6
T_REF = 1 / F_REF

CODE_NETS = [f"c{bit}" for bit in range(5)] + [f"f{bit}" for bit in range(7)]
RANGE_NETS = ["r0", "r1"]
RANGE_HELD = 2
TRIM_NETS = [f"t{bit}" for bit in range(6)]
FRACTION_NETS = ["fx0", "fx1"]
DELAY_NETS = [f"d{bit}" for bit in range(5)]
JOHNSON = [f"js{bit}" for bit in range(5)]
RING_NODES = ["ph0", "ph1", "ph2"]
IP_PORTS = ["ref_in", *CODE_NETS[:5], *RANGE_NETS, *CODE_NETS[5:], *FRACTION_NETS, *TRIM_NETS, *DELAY_NETS,
            "inj_en", "n10", "rst_n",
            "ref_clk", "early", "hit", "div", *JOHNSON, "clk_out", "vdd_ip", "0", "vdd_ip", "0"]

SMALL_N = "w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u"
SMALL_P = "w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u"
CLOCK_N = "w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u"

TRIM_MID = 32
DELAY_CODE = 8

BAND_CODES = (0, 8, 16, 24, 31)
BAND_STOP = 14e-9
BAND_SKIP = 6e-9
FREQUENCY_STEPS = 50
PHASE_STEPS = 100

SETTLE_STOP = 30e-9
SETTLE_TAIL = 3e-9

KICKS = 30
KICK_CHARGE = 1e-15
KICK_WIDTH = 10e-12
BOUNCE = 0.05
WARMUP_CYCLES = 1

NOISE_POINTS = 24
NOISE_START = 1e3
NOISE_STOP = 1e9
NOISE_PER_DECADE = 4
F_WHITE = 100e6
REFERENCE_RISE = 100e-12
SOURCE_NODES = {"vdd_core", "vdd_bench", "vdd_ip", "ref_src", "noise_in", "0"}

MAP_COARSE = 8
MAP_DENSE = 5
MAP_DENSE_SPAN = 50e-12
MAP_SKIP_CYCLES = 2
MAP_READ_CYCLES = 1
CHAIN_GUESS = 1.1e-9
REFERENCE_START = 1e-9


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def ndiv():
    """N from the run's settings, 10 when none is given."""
    text = os.environ.get("SIGNOFF_NDIV", "10")
    try:
        value = float(text)
    except ValueError:
        raise spice.SimulationError(f"ndiv {text!r} is not a number") from None
    if value not in (8, 10):
        raise spice.SimulationError(f"ndiv {text}: only 8 and 10")
    return int(value)


def code_values(coarse, fine, trim=TRIM_MID):
    values = dict(zip(CODE_NETS + TRIM_NETS, bits(coarse, 5) + bits(fine, 7) + bits(trim, 6)))
    return values | dict.fromkeys(FRACTION_NETS, 0)


class Runs:
    """Each simulation's wall time, processor time and time points, for the bench's budget line."""

    def __init__(self):
        self.records = []

    def add(self, name, seconds, processor_seconds, timepoints):
        self.records.append((name, seconds, processor_seconds, timepoints))

    def processor_seconds(self):
        return sum(record[2] for record in self.records)

    def timepoints(self):
        return sum(record[3] for record in self.records)


def child_processor_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Bench:
    """One corner's simulations, each written and run in the corner's folder."""

    def __init__(self, corner, folder=None, n=None):
        self.corner = corner
        self.vdd = corner["vdd"]
        self.n = ndiv() if n is None else n
        self.folder = Path(folder or corner["dir"])
        self.runs = Runs()
        self.range_code = RANGE_HELD

    def codes(self, coarse, fine, trim=TRIM_MID):
        """The held codes at the bench's range."""
        return code_values(coarse, fine, trim) | dict(zip(RANGE_NETS, bits(self.range_code, 2)))

    # decks

    def deck(self, title, body, control, includes=()):
        lines = [
            *body,
            "",
            ".control",
            "set num_threads=1",
            "option method=trap",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=9",
            *control,
            ".endc",
        ]
        return spice.deck(title, "\n".join(lines), self.corner, [spice.stdcells(), *includes])

    def run(self, name, text):
        started = time.monotonic()
        processor = child_processor_seconds()
        output = spice.run(text, self.folder, name)
        # ngspice counts time points over the whole session
        found = re.findall(r"Transient timepoints\s*=\s*(\d+)", output)
        points = int(found[-1]) if found else 0
        self.runs.add(name, time.monotonic() - started, child_processor_seconds() - processor, points)
        return output

    def supplies(self, core="vdd_core"):
        return [
            f"v{core} {core} 0 {self.vdd}",
            f"vbench vdd_bench 0 {self.vdd}",
            "xtie_hi tie_hi vdd_bench 0 sg13g2_tiehi",
            "xtie_lo tie_lo vdd_bench 0 sg13g2_tielo",
        ]

    def core_body(self, values, core="vdd_core", sense=False):
        """The ring core, codes from tie cells, injection held off, with the IP's loads.

        Without sense, the sense flop and the divider are drawn as their input stages alone,
        which saves a third of the run time and moves the ring by less than the kicks
        resolve. With it, the sense flop itself reads inj and own.
        """
        lines = self.supplies(core)
        held = CODE_NETS[:5] + RANGE_NETS + CODE_NETS[5:] + FRACTION_NETS + TRIM_NETS
        ports = ["tie_lo", "tie_lo", *[("tie_hi" if values[net] else "tie_lo") for net in held],
                 "nbias", "inj", "own", *RING_NODES, "divider_clock", core, "0"]
        lines += ["", "xcore " + " ".join(ports) + " ring_core", ""]
        if sense:
            lines += [
                "* sense flop, armed by the reference chain, and its logic loads",
                f"xsense inj own arm reach early hit {core} 0 sense_flop",
                "xearlyload early_n early vdd_bench 0 sg13g2_inv_1",
                "xhitload hit_n hit vdd_bench 0 sg13g2_inv_1",
            ]
        else:
            lines += [
                "* input stages of the sense flop on inj and own",
                f"xloadinj_n injr inj 0 0 sg13_lv_nmos {SMALL_N}",
                f"xloadinj_p injr inj {core} {core} sg13_lv_pmos {SMALL_P}",
                f"xloadown_n ownr own 0 0 sg13_lv_nmos {SMALL_N}",
                f"xloadown_p ownr own {core} {core} sg13_lv_pmos {SMALL_P}",
            ]
        lines += [
            "* input stage of the divider on its clock from the ring",
            f"xloadclk_n clkb divider_clock 0 0 sg13_lv_nmos {CLOCK_N}",
            f"xloadclk_p clkb divider_clock {core} {core} sg13_lv_pmos {SMALL_P}",
            "",
            "* output buffer into the clock spine's input",
            f"xbuffer ph2 clk_out {core} 0 output_buffer",
            "xspine spine clk_out vdd_bench 0 sg13g2_inv_16",
            "cspine clk_out 0 60f",
        ]
        return lines

    def cold_start(self):
        """The ring released from one state of its cycle after the operating point."""
        return [f".ic v(ph0)=0 v(ph1)={self.vdd:.4g} v(ph2)=0"]

    def bands(self, codes=BAND_CODES):
        """Free-running frequency and nbias at fine 0 and 127 for a few coarse codes."""
        table = {}
        for coarse in codes:
            for fine in (0, 127):
                name = f"band_c{coarse}_f{fine}" + ("" if self.range_code == RANGE_HELD else f"_r{self.range_code}")
                step = 1 / (fastest(coarse, self.range_code) * FREQUENCY_STEPS)
                body = self.core_body(self.codes(coarse, fine)) + self.cold_start()
                control = ["save v(clk_out) v(nbias)", f"tran {step:.4g} {BAND_STOP:.4g} 0 {step:.4g}",
                           f"wrdata {name}.txt v(clk_out) v(nbias)", "rusage tranpoints"]
                self.run(name, self.deck(f"ring core band, {name}", body, control, ["spice/ring_core.sp"]))
                data = spice.read_table(self.folder / f"{name}.txt", ["time", "v(clk_out)", "v(nbias)"])
                frequency = measure.frequency(data["time"], data["v(clk_out)"], self.vdd / 2, BAND_SKIP)
                late = data["time"] >= BAND_SKIP
                table[coarse, fine] = (frequency, float(np.mean(data["v(nbias)"][late])))
        return table

    # settled biases and the ring's own timing

    def settle_core(self, coarse, fine, trim=TRIM_MID, stop=SETTLE_STOP):
        """A long free run of the ring core; its quiet nodes and its last few cycles."""
        name = f"settle_core_c{coarse}_f{fine}_t{trim}"
        step = 1 / (F_REF * self.n * FREQUENCY_STEPS)
        body = self.core_body(self.codes(coarse, fine, trim)) + self.cold_start()
        control = [f"tran {step:.4g} {stop:.4g} {stop - SETTLE_TAIL:.4g} {step:.4g}",
                   f"write {name}.raw", "rusage tranpoints"]
        self.run(name, self.deck("ring core settling", body, control, ["spice/ring_core.sp"]))
        _, data = rawfile.read(self.folder / f"{name}.raw")
        return data

    def state(self, data):
        """Every node's voltage at the last point of a run, to start a later run from.

        A later run then starts on the ring's own cycle with its biases settled. Bias lines
        released from an operating point with the ring held in one state take over 10 ns to
        settle, so the ring's period moves by 1 % meanwhile.
        """
        found = {}
        for name, values in data.items():
            match = re.fullmatch(r"v\((.+)\)", name)
            if not match or "#" in name:
                continue
            node = match.group(1)
            if node in SOURCE_NODES:
                continue
            found[node] = float(values[-1])
        if not found:
            raise spice.SimulationError("no node voltages to start from")
        return found

    def start(self, state):
        """.ic lines for a saved state, a few nodes a line."""
        items = list(state.items())
        return [".ic " + " ".join(f"v({node})={value:.9g}" for node, value in items[i:i + 8])
                for i in range(0, len(items), 8)]

    def core_free(self, name, coarse, fine, trim, state, stop):
        """A short free run of the ring core from a saved state, its own, inj and clk_out."""
        step = 1 / (F_REF * self.n * FREQUENCY_STEPS)
        body = self.core_body(self.codes(coarse, fine, trim)) + self.start(state)
        probes = ["v(own)", "v(inj)", "v(clk_out)"]
        control = ["save " + " ".join(probes), f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                   f"wrdata {name}.txt " + " ".join(probes), "rusage tranpoints"]
        self.run(name, self.deck(f"ring core free run, {name}", body, control, ["spice/ring_core.sp"]))
        return spice.read_table(self.folder / f"{name}.txt", ["time", *probes])

    def sense_timing(self, data):
        """Mean fall of own minus fall of inj, and the ring's frequency, from a free run."""
        axis = data["time"]
        own = measure.edges(axis, node(data, "own"), self.vdd / 2, "fall")
        inj = measure.edges(axis, node(data, "inj"), self.vdd / 2, "fall")
        if own.size < 2 or inj.size < 2:
            raise spice.SimulationError("too few falls of inj and own")
        pairs = np.array([t - inj[np.argmin(np.abs(inj - t))] for t in own])
        rising = measure.edges(axis, node(data, "clk_out"), self.vdd / 2, "rise")
        return float(np.mean(pairs)), 1 / float(np.mean(np.diff(rising)))

    # impulse sensitivity

    def isf(self, coarse, fine, state, period_guess):
        """Phase shift of the ring per coulomb kicked into each node.

        A free run and a kicked run start from the same settled state. Kick k lands in node
        k mod 3 in ring cycle k, k / KICKS of the way through it, and its effect is the change
        in delay of the crossings over the half period before the next kick against those
        before it. A kick's phase is read from the kicked run's own ph0 rises around it.
        """
        step = period_guess / PHASE_STEPS
        body = self.core_body(self.codes(coarse, fine)) + self.start(state)
        probes = [f"v({node})" for node in RING_NODES] + ["v(clk_out)"]
        stop = (WARMUP_CYCLES + KICKS + 3) * period_guess
        control = ["save " + " ".join(probes),
                   f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                   "wrdata isf_free.txt " + " ".join(probes), "rusage tranpoints"]
        self.run("isf_free", self.deck("ring core free run", body, control, ["spice/ring_core.sp"]))
        free = spice.read_table(self.folder / "isf_free.txt", ["time", *probes])

        rising = measure.edges(free["time"], free["v(ph0)"], self.vdd / 2, "rise")
        rising = rising[rising > WARMUP_CYCLES * period_guess]
        if rising.size < KICKS + 2:
            raise spice.SimulationError(f"the free run has {rising.size} cycles for {KICKS} kicks")
        period = float(np.mean(np.diff(rising)))
        targets = np.array([RING_NODES[k % len(RING_NODES)] for k in range(KICKS)])
        kicks = rising[:KICKS] + np.arange(KICKS) / KICKS * np.diff(rising[: KICKS + 1])

        height = 2 * KICK_CHARGE / KICK_WIDTH
        sources = []
        for j, node in enumerate(RING_NODES):
            corners = ["0 0"]
            for t in kicks[targets == node]:
                corners += [f"{t:.6e} 0", f"{t + KICK_WIDTH / 2:.6e} {height:.6e}", f"{t + KICK_WIDTH:.6e} 0"]
            sources.append(f"ikick{j} 0 {node} pwl({' '.join(corners)})")
        control = ["save " + " ".join(probes),
                   f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                   "wrdata isf_kicked.txt " + " ".join(probes), "rusage tranpoints"]
        self.run("isf_kicked", self.deck("ring core kicked run", body + ["", "* charge kicks", *sources],
                                         control, ["spice/ring_core.sp"]))
        kicked = spice.read_table(self.folder / "isf_kicked.txt", ["time", *probes])

        nets = [f"v({node})" for node in RING_NODES]
        shifts, _ = kick_shifts(free, kicked, kicks, period, self.vdd / 2, nets)
        own = measure.edges(kicked["time"], kicked["v(ph0)"], self.vdd / 2, "rise")
        theta = cycle_phase(own, kicks)
        result = {node: (theta[targets == node], shifts[targets == node] / KICK_CHARGE) for node in RING_NODES}
        return result, free, rising[-1] - rising[-2], rising[-2]

    # noise at the cycle's bias points

    def ring_noise(self, coarse, fine, nbias, free, period, anchor, points=NOISE_POINTS):
        """Short-circuit noise current that each device drives into each ring node, at points
        phases of the cycle taken from the free run, with nbias held at its settled value so
        that the DAC's noise is left to its own analysis."""
        theta = np.arange(points) / points
        at = anchor + theta * period
        levels = {node: np.interp(at, free["time"], free[f"v({node})"]) for node in RING_NODES}

        body = self.core_body(self.codes(coarse, fine))
        body += ["", "* ring nodes and nbias held, currents sensed through 1 ohm",
                 f"vhold_nbias nbias 0 {nbias:.6g}",
                 "vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k"]
        for j, node in enumerate(RING_NODES):
            body += [f"vhold{j} {node} 0 {levels[node][0]:.6g}", f"hsense{j} sense{j} 0 vhold{j} 1"]
        control = []
        names = []
        for m in range(points):
            for j, node in enumerate(RING_NODES):
                control.append(f"alter vhold{j} dc = {levels[node][m]:.6g}")
            for j in range(len(RING_NODES)):
                name = f"noise_{m}_{j}"
                names.append((m, j, name))
                # each plot is written and destroyed at once, since ngspice slows as plots pile up
                control += [f"noise v(sense{j}) vnoise_in dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1",
                            "setplot previous", f"write {name}.raw", "destroy all"]
        self.run("ring_noise", self.deck("ring core noise at the cycle's bias points", body, control,
                                         ["spice/ring_core.sp"]))

        frequency = None
        sources = {}
        for m, j, name in names:
            _, data = rawfile.read(self.folder / f"{name}.raw")
            if frequency is None:
                frequency = data["frequency"]
            elif not np.array_equal(frequency, data["frequency"]):
                raise spice.SimulationError(f"{name}: frequency grid differs")
            for device, density in device_totals(data).items():
                grid = sources.setdefault(device, {}).setdefault(RING_NODES[j], np.zeros((points, frequency.size)))
                grid[m] = density**2
        return frequency, theta, sources

    def dac_noise(self, coarse, fine, levels):
        """Voltage noise on nbias from the DAC and its bias, with the ring's gates as its load."""
        body = self.core_body(self.codes(coarse, fine))
        body += ["", "* ring nodes held mid-cycle", "vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k"]
        body += [f"vhold{j} {node} 0 {levels[node]:.6g}" for j, node in enumerate(RING_NODES)]
        control = [f"noise v(nbias) vnoise_in dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1",
                   "setplot previous", "write dac_noise.raw"]
        self.run("dac_noise", self.deck("dac noise on nbias", body, control, ["spice/ring_core.sp"]))
        _, data = rawfile.read(self.folder / "dac_noise.raw")
        return data["frequency"], data["onoise_spectrum"] ** 2

    def receiver_noise(self):
        """Input-referred noise of the reference receiver at its switching point."""
        body = self.supplies("vdd_ip") + [
            "",
            "* reference held at the receiver's threshold through 50 ohm",
            "vref ref_src 0 dc 0 ac 1",
            "rref ref_src ref_in 50",
            "cref ref_in 0 20f",
            "xreceiver ref_in ref_clk vdd_ip 0 reference_receiver",
            "xdelay ref_clk " + " ".join("tie_hi" if bit else "tie_lo" for bit in bits(DELAY_CODE, 5))
            + " late vdd_ip 0 delay_line",
            "xlogic ref_clk_n ref_clk vdd_bench 0 sg13g2_inv_2",
        ]
        control = [
            f"dc vref 0 {self.vdd:.4g} 1m",
            f"meas dc threshold when v(ref_clk)={self.vdd / 2:.4g}",
            "let held = threshold",
            "alter vref dc = $&held",
            "echo threshold_v = $&held",
            f"noise v(ref_clk) vref dec {NOISE_PER_DECADE} {NOISE_START:g} 10e9",
            "setplot previous", "write receiver_noise.raw",
        ]
        output = self.run("receiver_noise", self.deck("reference receiver noise", body, control))
        threshold = spice.measure(output, "threshold_v")
        _, data = rawfile.read(self.folder / "receiver_noise.raw")
        return data["frequency"], data["inoise_spectrum"] ** 2, threshold

    # whole IP

    def ip_body(self, values, reference, switched=None):
        """The IP with its reference source and loads; inputs from tie cells, one from a kit
        buffer fed by switched = (net, source text) where a run moves a code."""
        ports = []
        for net in IP_PORTS:
            if switched and net == switched[0]:
                ports.append(net)
            elif net in values:
                ports.append("tie_hi" if values[net] else "tie_lo")
            else:
                ports.append(net)
        lines = self.supplies("vdd_ip") + [
            "",
            "* reference through 50 ohm, 100 ps edges",
            f"vref ref_src 0 {reference}",
            "rref ref_src ref_in 50",
            "cref ref_in 0 20f",
            "",
            "xdut " + " ".join(ports) + " ascilo",
            "",
            "* clock spine input and logic loads",
            "xspine spine clk_out vdd_bench 0 sg13g2_inv_16",
            "cspine clk_out 0 60f",
            "xdivload div_n div vdd_bench 0 sg13g2_inv_1",
            "xearlyload early_n early vdd_bench 0 sg13g2_inv_1",
            "xhitload hit_n hit vdd_bench 0 sg13g2_inv_1",
            *[f"xjsload{bit} js_n{bit} {net} vdd_bench 0 sg13g2_inv_1" for bit, net in enumerate(JOHNSON)],
        ]
        if switched:
            net, source = switched
            lines += ["", f"* {net} moved through a kit buffer", f"vmove {net}_level 0 {source}",
                      f"xmove {net} {net}_level vdd_bench 0 sg13g2_buf_1"]
        return lines

    def ip_values(self, coarse, fine, trim=TRIM_MID, inject=1):
        values = self.codes(coarse, fine, trim)
        values |= dict(zip(DELAY_NETS, bits(DELAY_CODE, 5)))
        return values | {"inj_en": inject, "n10": int(self.n == 10), "rst_n": 1}

    def settle_ip(self, coarse, fine, stop=SETTLE_STOP, state=None):
        """A long free run of the IP, the reference running with injection held off, from a
        cold start or from an earlier settled state. stop is a whole number of reference
        periods, so that the train's next edge comes at next_edge() either way."""
        name = f"settle_ip_c{coarse}_f{fine}"
        step = 1 / (F_REF * self.n * FREQUENCY_STEPS)
        if state:
            start = self.start(state)
        else:
            start = [f".ic v(xdut.ph0)=0 v(xdut.ph1)={self.vdd:.4g} v(xdut.ph2)=0",
                     *self.start(enable_levels("xdut.xpulse", False, self.vdd))]
        body = self.ip_body(self.ip_values(coarse, fine, inject=0), self.train()) + start
        control = [f"tran {step:.4g} {stop:.4g} {stop - SETTLE_TAIL:.4g} {step:.4g}",
                   f"write {name}.raw", "rusage tranpoints"]
        self.run(name, self.deck("ip settling", body, control, ["spice/ring_core.sp", "spice/ascilo.sp"]))
        _, data = rawfile.read(self.folder / f"{name}.raw")
        return data

    def ip_free(self, name, coarse, fine, state, stop, steps=PHASE_STEPS):
        """The IP from a saved state with the reference held low: its own output edges."""
        step = 1 / (F_REF * self.n * steps)
        body = self.ip_body(self.ip_values(coarse, fine), "0") + self.start(state)
        control = ["save v(clk_out)", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                   f"wrdata {name}.txt v(clk_out)", "rusage tranpoints"]
        self.run(name, self.deck(f"ip free run, {name}", body, control,
                                 ["spice/ring_core.sp", "spice/ascilo.sp"]))
        data = spice.read_table(self.folder / f"{name}.txt", ["time", "v(clk_out)"])
        return measure.edges(data["time"], data["v(clk_out)"], self.vdd / 2, "rise")

    def ip_closed(self, name, coarse, fine, state, reference, switched, stop, step):
        """The IP in lock from a saved state, fed by a reference source and one moving code."""
        values = self.ip_values(coarse, fine)
        state = enable_sampled(state, "xdut.xpulse", True, self.vdd)
        body = self.ip_body(values, reference, switched) + self.start(state)
        probes = ["v(clk_out)", "v(xdut.edge)", f"v({switched[0]})"]
        control = ["save " + " ".join(probes), f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                   f"wrdata {name}.txt " + " ".join(probes), "rusage tranpoints"]
        self.run(name, self.deck(f"ip in lock, {name}", body, control,
                                 ["spice/ring_core.sp", "spice/ascilo.sp"]))
        return spice.read_table(self.folder / f"{name}.txt", ["time", *probes])

    # the ring core fed by the reference chain

    def chain_body(self, values, reference, inject=1):
        """The ring core with the IP's reference chain, receiver, delay line and pulse logic."""
        body = self.core_body(values, sense=True)
        body = [line.replace("xcore tie_lo tie_lo ", "xcore win edge ") for line in body]
        delay = " ".join("tie_hi" if bit else "tie_lo" for bit in bits(DELAY_CODE, 5))
        body += [
            "",
            "* reference through 50 ohm, 100 ps edges, into the IP's reference chain",
            f"vref ref_src 0 {reference}",
            "rref ref_src ref_in 50",
            "cref ref_in 0 20f",
            "xreceiver ref_in ref_clk vdd_core 0 reference_receiver",
            f"xdelay ref_clk {delay} ref_late vdd_core 0 delay_line",
            f"xpulse ref_late {'tie_hi' if inject else 'tie_lo'} {'tie_hi' if self.n == 10 else 'tie_lo'} nbias win edge "
            "arm reach vdd_core 0 injection_pulse",
        ]
        return body

    def train(self, first=REFERENCE_START):
        """The reference as a running train of 100 ps edges."""
        return (f"pulse(0 {self.vdd:.4g} {first:.6e} {REFERENCE_RISE:.4g} {REFERENCE_RISE:.4g} "
                f"{T_REF / 2 - REFERENCE_RISE:.6e} {T_REF:.6e})")

    def settle_chain(self, coarse, fine, stop=SETTLE_STOP):
        """A long free run of the ring core and reference chain, the reference running with
        injection held off, so that the chain's next edge comes as in steady operation."""
        name = f"settle_chain_c{coarse}_f{fine}"
        step = 1 / (F_REF * self.n * FREQUENCY_STEPS)
        # the enable flop starts disabled, since the operating point leaves its state to the solver
        body = self.chain_body(self.codes(coarse, fine), self.train(), inject=0) + self.cold_start()
        body += self.start(enable_levels("xpulse", False, self.vdd))
        control = [f"tran {step:.4g} {stop:.4g} {stop - SETTLE_TAIL:.4g} {step:.4g}",
                   f"write {name}.raw", "rusage tranpoints"]
        self.run(name, self.deck("ring core and reference chain settling", body, control,
                                 ["spice/ring_core.sp"]))
        _, data = rawfile.read(self.folder / f"{name}.raw")
        return data

    def injection_map(self, coarse, fine, state, period_guess):
        """Phase-transfer map of one injection, from single reference edges at stepped phases.

        Every run starts from the same settled state, so a run without a reference edge gives
        the ring's edges without injection. A point's offset is the free output edge nearest
        the injection minus the reference edge, and its shift is the mean move of the output
        edges from MAP_SKIP_CYCLES after the injection on.
        """
        step = period_guess / PHASE_STEPS
        state = enable_sampled(state, "xpulse", True, self.vdd)
        body = self.chain_body(self.codes(coarse, fine), "0") + self.start(state)
        probes = ["v(clk_out)", "v(edge)", "v(hit)", "v(early)"]

        def run_group(name, times):
            stop = max(t for t in times if t is not None) + CHAIN_GUESS + (MAP_SKIP_CYCLES + MAP_READ_CYCLES + 1) * period_guess
            control = ["save " + " ".join(probes)]
            for index, t in enumerate(times):
                corners = "0 0 1 0" if t is None else f"0 0 {t:.6e} 0 {t + REFERENCE_RISE:.6e} {self.vdd:.4g}"
                control += [f"alter @vref[pwl] = [ {corners} ]",
                            f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                            f"wrdata {name}_{index}.txt " + " ".join(probes), "rusage tranpoints", "destroy all"]
            self.run(name, self.deck(f"injection map, {name}", body, control, ["spice/ring_core.sp"]))
            tables = [spice.read_table(self.folder / f"{name}_{index}.txt", ["time", *probes])
                      for index in range(len(times))]
            return [measure.edges(table["time"], table["v(clk_out)"], self.vdd / 2, "rise") for table in tables], tables

        centre = next_edge()
        times = [centre + period_guess * (i / MAP_COARSE - 0.5) for i in range(MAP_COARSE)]
        edges, tables = run_group("map_coarse", [None] + times)
        free = edges[0]
        period = float(np.mean(np.diff(free[free > times[0]])))
        chains = []
        points = []
        for t, output, table in zip(times, edges[1:], tables[1:]):
            injected = measure.edges(table["time"], table["v(edge)"], self.vdd / 2, "rise")
            if injected.size != 1:
                raise spice.SimulationError(f"expected one injection edge, found {injected.size}")
            chains.append(injected[0] - t)
            points.append(map_point(free, output, t, injected[0], period) + self.decision(table))
        chain = float(np.mean(chains))
        offsets = np.array([p[0] for p in points])
        shifts = np.array([p[1] for p in points])
        stable = wrapped_stable_point(offsets, shifts, period)

        anchor = free[np.argmin(np.abs(free - (centre + chain)))]
        targets = stable + np.linspace(-MAP_DENSE_SPAN, MAP_DENSE_SPAN, MAP_DENSE)
        times = [near_time(anchor, target, period, centre) for target in targets]
        dense, tables = run_group("map_dense", times)
        for t, output, table in zip(times, dense, tables):
            injected = measure.edges(table["time"], table["v(edge)"], self.vdd / 2, "rise")
            if injected.size != 1:
                raise spice.SimulationError(f"expected one injection edge, found {injected.size}")
            points.append(map_point(free, output, t, injected[0], period) + self.decision(table))
        offsets = np.array([p[0] for p in points])
        shifts = np.array([p[1] for p in points])
        offsets = (offsets - stable + period / 2) % period - period / 2 + stable
        hits = np.array([p[2] for p in points])
        early = np.array([p[3] for p in points])
        return {"offset": offsets, "shift": shifts, "hit": hits, "early": early,
                "period": period, "chain": chain, "free": free, "stable": stable}

    def decision(self, table):
        """The sense flop's hit and early at the end of a run, which hold one reference edge's."""
        return int(table["v(hit)"][-1] > self.vdd / 2), int(table["v(early)"][-1] > self.vdd / 2)


# the pulse logic's enable flop, as its nodes stand with a sampled enable of 1
ENABLE_FLOP = {"m1": 1, "m2": 0, "m3": 1, "h1": 0, "held": 1, "h2": 0}


def enable_sampled(state, pulse, enabled, vdd):
    """A saved state with the pulse logic's sampled enable set.

    The pulse logic samples its enable as arm falls, so a run from a state saved with
    injection held off, or with no reference, would open or lose its first window by what
    that run left in the flop. pulse is the pulse logic's instance path.
    """
    levels = enable_levels(pulse, enabled, vdd)
    missing = sorted(node for node in levels if node not in state)
    if missing:
        raise spice.SimulationError(f"the saved state lacks the enable flop's nodes {missing}")
    return state | levels


def enable_levels(pulse, enabled, vdd):
    return {f"{pulse}.{node}": vdd * (high if enabled else 1 - high) for node, high in ENABLE_FLOP.items()}


def node(data, name):
    """A node's voltage from a raw plot, which names it bare or as v(name)."""
    for key in (name, f"v({name})"):
        if key in data:
            return data[key]
    raise spice.SimulationError(f"no node {name} in the plot")


def device_totals(data):
    """Each device's own output noise density from a noise plot, keyed by device."""
    names = [name for name in data if name.startswith("onoise_") and name != "onoise_spectrum"]
    parents = {name[:cut] for name in names for cut in range(len(name)) if name[cut] == "_"}
    totals = {name[len("onoise_"):]: data[name] for name in names if name in parents}
    if not totals:
        raise spice.SimulationError("the noise plot holds no device contributions")
    return totals


def cycle_phase(rises, times):
    """Phase of each time within the ring cycle that holds it, from the cycle's own rises."""
    after = np.searchsorted(rises, times, side="right")
    if np.any(after < 1) or np.any(after >= rises.size):
        raise spice.SimulationError("a time lies outside the ring's rises")
    low, high = rises[after - 1], rises[after]
    return (times - low) / (high - low)


def settled_crossings(time, volts, level, gap):
    """Rises and falls of one node, less the extra pairs of a kick that lands on a crossing.

    A kick that lands while a slow node passes the level can push it back across for a few
    picoseconds. Two crossings closer than gap are both dropped, which keeps the last
    crossing of each bounce.
    """
    rises = measure.edges(time, volts, level, "rise")
    falls = measure.edges(time, volts, level, "fall")
    times = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(times, kind="stable")
    times, rising = times[order], rising[order]

    keep = np.ones(times.size, bool)
    i = 0
    while i < times.size - 1:
        if times[i + 1] - times[i] < gap:
            keep[i:i + 2] = False
            i += 2
        else:
            i += 1
    return {"rise": times[keep & rising], "fall": times[keep & ~rising]}


def crossing_delays(free, kicked, nets, level, end, gap):
    """Each crossing of the kicked run before end, and how much later it came than the free
    run's same crossing."""
    times, delays = [], []
    for net in nets:
        free_crossings = settled_crossings(free["time"], free[net], level, gap)
        kicked_crossings = settled_crossings(kicked["time"], kicked[net], level, gap)
        for direction in ("rise", "fall"):
            before = free_crossings[direction]
            after = kicked_crossings[direction]
            after = after[after < end]
            if before.size < after.size:
                raise spice.SimulationError(f"{net}: {before.size} {direction} crossings free, {after.size} kicked")
            times.append(after)
            delays.append(after - before[: after.size])
    times, delays = np.concatenate(times), np.concatenate(delays)
    order = np.argsort(times)
    return times[order], delays[order]


def kick_shifts(free, kicked, kicks, period, level, nets, window=0.5):
    """Delay that each kick adds, and the delay already built up when it lands.

    Each is read from the kicked run's crossings over the last window of a period before a
    kick, against the free run's, so the ring has settled from the previous kick. The
    crossings are taken by their time in the kicked run, since the ones in the free run
    lie earlier by the delay built up so far.
    """
    end = min(free["time"][-1], kicked["time"][-1]) - period / 2
    when, delay = crossing_delays(free, kicked, nets, level, end, BOUNCE * period)
    if np.max(np.abs(delay)) > period / 6:
        raise spice.SimulationError("the kicks moved the ring by more than a sixth of a period")

    def delay_at(t):
        inside = (when >= t - window * period) & (when < t)
        if not np.any(inside):
            raise spice.SimulationError(f"no crossings in the window before {t:.4e} s")
        return np.mean(delay[inside])

    ends = list(kicks[1:]) + [kicks[-1] + period]
    built = np.array([delay_at(start) for start in kicks])
    shifts = np.array([delay_at(stop) for stop in ends]) - built
    return shifts, built


def map_point(free, edges, t_ref, injection, period):
    """Offset of the free ring against one reference edge, and the shift its injection gave."""
    nearest = free[np.argmin(np.abs(free - injection))]
    offset = (nearest - t_ref) % period
    later = free[(free > injection + MAP_SKIP_CYCLES * period)
                 & (free <= injection + (MAP_SKIP_CYCLES + MAP_READ_CYCLES) * period)]
    if later.size < 1:
        raise spice.SimulationError("no output edges to read after the injection")
    moved = [edges[np.argmin(np.abs(edges - t))] - t for t in later]
    return offset, float(np.mean(moved))


def next_edge(stop=SETTLE_STOP):
    """Time of the settling train's next edge, counted from the end of the settling run."""
    return REFERENCE_START + np.ceil((stop - REFERENCE_START) / T_REF) * T_REF - stop


def near_time(anchor, target, period, centre):
    """A reference edge time that puts the free output edge at anchor target after it, moved
    by whole periods to lie within half a period of centre."""
    t = anchor - target
    return t + period * np.round((centre - t) / period)


def wrapped_stable_point(offsets, shifts, period):
    """The stable point of a map sampled once over a whole period, offsets in [0, period)."""
    order = np.argsort(offsets)
    offsets, shifts = offsets[order], shifts[order]
    extended = np.concatenate([offsets - period, offsets, offsets + period])
    values = np.concatenate([shifts, shifts, shifts])
    for i in range(offsets.size, 2 * offsets.size):
        if values[i] > 0 >= values[i + 1]:
            a, b = extended[i], extended[i + 1]
            return float(a + values[i] * (b - a) / (values[i] - values[i + 1])) % period
    raise spice.SimulationError("the coarse map has no stable point")
