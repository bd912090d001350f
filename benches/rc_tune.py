"""RC tuning on transistors: the trim search in each mode, then the slave RC product at the code found,
and the time constant of a slave loaded like int1."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from scribetune import codes  # noqa: E402
from scribetune.rcerror import rc_error_pct, rc_product  # noqa: E402

MODES = {"fast": 12.5e-9, "slow": 50e-9}
NOMINAL_CODE = 6
SETTLE_CYCLES = 32
SEARCH_CYCLES = 16
CONFIRM_CYCLES = 4
ATTEMPTS = 4
RELEASE_CYCLES = 2
STEP = 0.16
EDGE = 100e-12
RAMP = 5e-9
# share of vdd that done reaches before the search deck stops
DONE_LEVEL = 0.95
COSIM = ROOT / "build" / "verilator" / "tune_sar.so"
DAC_UNITS = 7
GATE_LINES = [f"{kind}{bit}" for kind in ("gf", "tf", "gs", "ts") for bit in (3, 2, 1, 0)] + ["gsf", "tsf"]


class BenchError(Exception):
    pass


def environment():
    try:
        env = {name: os.environ["SIGNOFF_" + name.upper()]
               for name in ("header", "netlist", "dir", "vdd", "vrefp", "vrefn", "vcm")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from None
    for name in ("vdd", "vrefp", "vrefn", "vcm"):
        env[name] = float(env[name])
    return env


class Netlist:
    def __init__(self, path):
        try:
            self.text = Path(path).read_text()
        except OSError as error:
            raise BenchError(f"cannot read the cell netlist: {error}") from None

    def ports(self, cell):
        match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", self.text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise BenchError(f"cell {cell} is not in the netlist")
        return match.group(1).split()

    def instance(self, name, cell, nets, spare_outputs=False):
        """An instance line that connects the cell's ports by name. With spare_outputs, ports not
        named are left on nets of their own; otherwise every port must be named."""
        nodes = []
        for port in self.ports(cell):
            if port in nets:
                nodes.append(nets[port])
            elif port in ("vdd", "vss"):
                nodes.append({"vdd": "vdd", "vss": "0"}[port])
            elif spare_outputs:
                nodes.append(f"{name}_{port}")
            else:
                raise BenchError(f"port {port} of {cell} has no net in this bench")
        return f"x{name} {' '.join(nodes)} {cell}"

    def device(self, cell, model):
        """Parameters of the first instance of a kit device inside a cell."""
        match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", self.text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
        if not match:
            raise BenchError(f"cell {cell} is not in the netlist")
        for line in match.group(0).splitlines():
            fields = line.split()
            if len(fields) > 4 and fields[4].lower() == model:
                return " ".join(fields[5:])
        raise BenchError(f"cell {cell} holds no {model}")


def common_lines(env, netlist, period, fast):
    vdd = env["vdd"]
    width = period / 2 - EDGE
    return [
        f".include {env['header']}",
        f".include {env['netlist']}",
        "* the supply ramps up from zero because the operating point does not converge at ss_cold",
        f"vdd vdd 0 pwl(0 0 {RAMP} {vdd})",
        "vrefp vrefp 0 {vrefp}",
        "vrefn vrefn 0 {vrefn}",
        "vcm vcm 0 {vcm}",
        f"vmode mode 0 {vdd if fast else 0.0}",
        "* bench clock, 50 ohm source",
        f"vclk clksrc 0 pulse(0 {vdd} {period / 4} {EDGE} {EDGE} {width} {period})",
        "rclk clksrc clk 50",
        netlist.instance("clocks", "clkgen", {"clk": "clk", "ph1": "ph1", "ph2": "ph2"}, spare_outputs=True),
        netlist.instance("bias", "bias_gen", {p: p for p in ("vbn", "vbp", "vbnc", "vbpc")}),
    ]


def search_deck(env, netlist, mode, period, cycles):
    fast = mode == "fast"
    vdd = env["vdd"]
    release = (RELEASE_CYCLES + 0.75) * period
    stop = release + cycles * period
    lines = [f"rc_tune trim search, {mode} mode"] + common_lines(env, netlist, period, fast) + [
        f".include {ROOT / 'spice' / 'master.spice'}",
        f"vrst rstn 0 pwl(0 0 {release} 0 {release + EDGE} {vdd})",
        netlist.instance("decoder", "code_decoder", {net: net for net in ["b3", "b2", "b1", "b0", "mode"] + GATE_LINES}),
        f"xm clk {' '.join(GATE_LINES)} m_reset m_int m_cmp cmp ph1 ph2 vrefp vrefn vcm vbn vbp vbnc vbpc vdd 0 master",
        "* tune_sar, bridged at its pins",
        f".model tobits adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
        f".model tolevels dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} "
        f"t_rise={EDGE} t_fall={EDGE} input_load=1e-15)",
        f'.model sar d_cosim simulation="{COSIM}"',
        "asarin [cmp 0 0 0 0 0 mode rstn clk] [dcmp doc3 doc2 doc1 doc0 dovr dmode drstn dclk] tobits",
        "asar [dcmp doc3 doc2 doc1 doc0 dovr dmode drstn dclk] "
        "[drange ddone dhold dmcmp dmint dmreset db3 db2 db1 db0] sar",
        "asarout [drange ddone dhold dmcmp dmint dmreset db3 db2 db1 db0] "
        "[range done hold m_cmp m_int m_reset b3 b2 b1 b0] tolevels",
        ".control",
        "set num_threads=1",
        "save done range b3 b2 b1 b0 cmp m_cmp xm.outp xm.outn",
        "* the run ends once done is nearly at the rail: the code bits ramp with it from the same",
        "* edge, so they are settled on their levels at that row",
        f"stop when v(done) > {DONE_LEVEL * vdd}",
        f"tran {period / 200} {stop} uic",
        f"wrdata search_{mode}.txt v(done) v(range) v(b3) v(b2) v(b1) v(b0) v(cmp) v(m_cmp) "
        "v(xm.outp)-v(xm.outn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", release


def slave_deck(env, netlist, mode, period, code):
    fast = mode == "fast"
    vdd = env["vdd"]
    vcm = env["vcm"]
    release = 10.25 * period
    step = 11 * period
    stop = step + 1.4 * period
    lines = [f"rc_tune slave integrator, {mode} mode, codes {code} and {NOMINAL_CODE}"] + \
        common_lines(env, netlist, period, fast) + [
        f"vhold hold 0 pwl(0 {vdd} {release} {vdd} {release + EDGE} 0)",
        "* differential step, 50 ohm source",
        f"vinp sp 0 pwl(0 {vcm} {step} {vcm} {step + EDGE} {vcm + STEP / 2})",
        f"vinn sn 0 pwl(0 {vcm} {step} {vcm} {step + EDGE} {vcm - STEP / 2})",
        "rinp sp inp 50",
        "rinn sn inn 50",
        "vhi hi 0 {vdd}",
    ]
    for k, value in enumerate((code, NOMINAL_CODE), start=1):
        bits = {f"b{b}": ("hi" if (value >> b) & 1 else "0") for b in range(4)}
        gates = {net: f"{net}_{k}" for net in GATE_LINES}
        array = dict(gates, rst="hold")
        lines += [
            f"* slave {k} at code {value}",
            netlist.instance(f"decoder{k}", "code_decoder", dict(bits, mode="mode", **gates)),
            netlist.instance(f"r{k}p", "rin", {"in": "inp", "out": f"vg{k}p"}),
            netlist.instance(f"r{k}n", "rin", {"in": "inn", "out": f"vg{k}n"}),
            netlist.instance(f"ota{k}", "ota1", {
                "inp": f"vg{k}p", "inn": f"vg{k}n", "outp": f"out{k}p", "outn": f"out{k}n", "vcm": "vcm",
                "ph1": "ph1", "ph2": "ph2", "vbn": "vbn", "vbp": "vbp", "vbnc": "vbnc", "vbpc": "vbpc"}),
            netlist.instance(f"c{k}p", "cap_array", dict(array, top=f"out{k}n", bot=f"vg{k}p")),
            netlist.instance(f"c{k}n", "cap_array", dict(array, top=f"out{k}p", bot=f"vg{k}n")),
            "* next stage's input resistors into its virtual ground",
            netlist.instance(f"l{k}p", "rin2", {"in": f"out{k}p", "out": "vcm"}),
            netlist.instance(f"l{k}n", "rin2", {"in": f"out{k}n", "out": "vcm"}),
        ]
    lines += [
        ".control",
        "set num_threads=1",
        "save inp inn vg1p vg1n out1p out1n vg2p vg2n out2p out2n",
        f"tran {period / 400} {stop} uic",
        f"wrdata slave_{mode}.txt v(out1p)-v(out1n) v(inp)-v(vg1p)-v(inn)+v(vg1n) "
        "v(out2p)-v(out2n) v(inp)-v(vg2p)-v(inn)+v(vg2n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", step


def loaded_deck(env, netlist, mode, period, code):
    fast = mode == "fast"
    vdd = env["vdd"]
    vcm = env["vcm"]
    release = 10.25 * period
    step = 11 * period
    stop = step + 1.4 * period
    unit = netlist.device("dac_unit", "rppd")
    bits = {f"b{b}": ("hi" if (code >> b) & 1 else "0") for b in range(4)}
    lines = [f"rc_tune slave loaded like int1, {mode} mode, code {code}"] + \
        common_lines(env, netlist, period, fast) + [
        f".include {ROOT / 'spice' / 'quantizer.spice'}",
        f"vhold hold 0 pwl(0 {vdd} {release} {vdd} {release + EDGE} 0)",
        "* differential step, 50 ohm source",
        f"vinp sp 0 pwl(0 {vcm} {step} {vcm} {step + EDGE} {vcm + STEP / 2})",
        f"vinn sn 0 pwl(0 {vcm} {step} {vcm} {step + EDGE} {vcm - STEP / 2})",
        "rinp sp inp 50",
        "rinn sn inn 50",
        "vhi hi 0 {vdd}",
        netlist.instance("decoder", "code_decoder", dict(bits, mode="mode", **{net: net for net in GATE_LINES})),
        netlist.instance("rp", "rin", {"in": "inp", "out": "vgp"}),
        netlist.instance("rn", "rin", {"in": "inn", "out": "vgn"}),
        netlist.instance("ota", "ota1", {
            "inp": "vgp", "inn": "vgn", "outp": "x1p", "outn": "x1n", "vcm": "vcm",
            "ph1": "ph1", "ph2": "ph2", "vbn": "vbn", "vbp": "vbp", "vbnc": "vbnc", "vbpc": "vbpc"}),
        netlist.instance("cp", "cap_array", dict({net: net for net in GATE_LINES}, rst="hold", top="x1n", bot="vgp")),
        netlist.instance("cn", "cap_array", dict({net: net for net in GATE_LINES}, rst="hold", top="x1p", bot="vgn")),
        "* dac units' resistors with their switched ends at vcm: their conductance loads each virtual",
        "* ground without a current. The switches are left out, a few hundred ohms against the unit.",
    ]
    for side in ("p", "n"):
        lines += [f"xdac{side}{k} vcm vg{side} 0 rppd {unit}" for k in range(DAC_UNITS)]
    lines += [
        "* second integrator's input resistors into its virtual ground",
        netlist.instance("lp", "rin2", {"in": "x1p", "out": "vcm"}),
        netlist.instance("ln", "rin2", {"in": "x1n", "out": "vcm"}),
        "* summer and comparators on x1 as the modulator wires them, x2 at vcm and a mid code held",
        "xquant inp inn x1p x1n vcm vcm 0 0 0 hi hi hi hi d6 d5 d4 d3 d2 d1 d0 vrefp vrefn vcm ph1 ph2 "
        "clocks_bp clocks_dh clocks_stbb clocks_stbd vbp vdd 0 quantizer",
        ".control",
        "set num_threads=1",
        "save inp inn x1p x1n",
        f"tran {period / 400} {stop} uic",
        f"wrdata loaded_{mode}.txt v(x1p)-v(x1n) v(inp)-v(inn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", step


def run(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(errors[:3])}, see {log}")


def search(env, netlist, folder, mode, period):
    """Runs the search once for one attempt's length, and again for all attempts if done stays low."""
    threshold = env["vdd"] / 2
    attempt = SETTLE_CYCLES + SEARCH_CYCLES + CONFIRM_CYCLES
    for cycles in (attempt + 3, ATTEMPTS * attempt + 3):
        deck, release = search_deck(env, netlist, mode, period, cycles)
        run(folder, f"search_{mode}", deck)
        time, values = codes.read_table(folder / f"search_{mode}.txt", 9)
        done = codes.first_rise(time, values[:, 0], threshold)
        if done is not None:
            break
    if done is None:
        raise BenchError(f"{mode}: done never rose in {cycles} cycles")
    end = values[-1]
    code = sum(1 << b for b, column in zip((3, 2, 1, 0), (2, 3, 4, 5)) if end[column] > threshold)
    return code, int(end[1] > threshold), (done - release) / period


def slave_errors(env, netlist, folder, mode, period, code):
    deck, step = slave_deck(env, netlist, mode, period, code)
    run(folder, f"slave_{mode}", deck)
    time, values = codes.read_table(folder / f"slave_{mode}.txt", 4)
    window = (step + 0.2 * period, step + 1.2 * period)
    tuned = rc_product(time, values[:, 0], values[:, 1], window)
    untuned = rc_product(time, values[:, 2], values[:, 3], window)
    return rc_error_pct(tuned, period), rc_error_pct(untuned, period)


def loop_tau_error(env, netlist, folder, mode, period, code):
    """Error of the loaded slave's time constant, from the input step to the output slope."""
    deck, step = loaded_deck(env, netlist, mode, period, code)
    run(folder, f"loaded_{mode}", deck)
    time, values = codes.read_table(folder / f"loaded_{mode}.txt", 2)
    window = (step + 0.2 * period, step + 1.2 * period)
    return rc_error_pct(rc_product(time, values[:, 0], values[:, 1], window), period)


def main():
    # --loaded adds the slave loaded like int1, which CI's wall time can't hold in the row bench
    loaded = "--loaded" in sys.argv[1:]
    try:
        env = environment()
        if not COSIM.is_file():
            raise BenchError(f"{COSIM} is missing: run make verilator")
        netlist = Netlist(env["netlist"])
        folder = Path(env["dir"])
        figures = {}
        for mode, period in MODES.items():
            code, flag, cycles = search(env, netlist, folder, mode, period)
            tuned, untuned = slave_errors(env, netlist, folder, mode, period, code)
            figures.update({
                f"tuned_error_{mode}_pct": tuned,
                f"untuned_error_{mode}_pct": untuned,
                f"code_{mode}": code,
                f"range_{mode}": flag,
                f"search_cycles_{mode}": cycles,
            })
            if loaded:
                figures[f"loop_tau_error_{mode}_pct"] = loop_tau_error(env, netlist, folder, mode, period, code)
    except (BenchError, ValueError, OSError) as error:
        print(f"rc_tune: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
