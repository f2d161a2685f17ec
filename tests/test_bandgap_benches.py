import math
import os
import re
import subprocess
import sys

import pytest
from benchrun import MODELS, planted, run_deck, run_seeded

from pegref.blocks.bandgap.netlist import CORE_PORTS, PORTS, block
from pegref.blocks.bandgap.sizing import RATIOS
from pegref.cells import cell

ROOT = os.path.join(os.path.dirname(__file__), "..")
BENCHES = os.path.join(ROOT, "benches", "bandgap")
KNOWN_LOOP = os.path.join(os.path.dirname(__file__), "cases", "bandgap", "known_loop.spice")
RC_BANDGAP = os.path.join(os.path.dirname(__file__), "cases", "bandgap", "rc_bandgap.spice")
DROPS_BANDGAP = os.path.join(os.path.dirname(__file__), "cases", "bandgap", "drops_bandgap.spice")
DECKS = ["dcop", "psr", "loop", "startup", "pd", "vdda"]
SECTIONS = {"MOSlv": "mos_tt", "MOShv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": "dio_tt"}

# signoff's [spice] init of the bandgap configuration, one thread as in signoff's own start-up file
INIT = ["optran 1 1 1 0 10u 0"]
START = ["set num_threads=1", *INIT]

# the behavioural loop of tests/cases/bandgap/known_loop.spice
LOOP_GAIN = 1000 * 100e3 / (100e3 + 10e3)
LOOP_POLES_HZ = (1e3, 1e6, 10e6)


def deck(name):
    return os.path.join(BENCHES, f"{name}.sp")


def header(vdd):
    lines = [f".lib {MODELS}/corner{file}.lib {section}" for file, section in SECTIONS.items()]
    return lines + [".option seed=1 reltol=1e-5", ".temp 27", f".param vdd={vdd}", f'.include "{RATIOS}"']


def block_netlist(name):
    return block("bandgap_core" if name == "loop" else "bandgap").netlist()


def run_bench(folder, name, netlists=None, bench=None, vdd=3.3, timeout=120):
    """A bench at the typical corner as a plain deck, framed as signoff frames a deck."""
    if netlists is None:
        netlists = [block_netlist(name)]
    return run_deck(folder, bench or deck(name), header(vdd), netlists, init=START, timeout=timeout)


def run_seeded_bench(folder, name, netlists=None, vdd=3.3, post=None, timeout=900):
    """A bench at the typical corner from its power-up seed, as signoff runs the bandgap's command benches."""
    if netlists is None:
        netlists = [block_netlist(name)]
    seed = deck("powerup_core" if name == "loop" else "powerup")
    return run_seeded(folder, seed, deck(name), header(vdd), netlists, init=INIT, post=post, timeout=timeout)


def only(figures, name):
    assert len(figures.get(name, [])) == 1, f"{name} printed {len(figures.get(name, []))} times: {figures}"
    return figures[name][0]


def known_loop(frequency):
    gain = complex(LOOP_GAIN)
    for pole in LOOP_POLES_HZ:
        gain /= 1 + 1j * frequency / pole
    return gain


def held_drops(i1r1_mv=84):
    """tests/cases/bandgap/drops_bandgap.spice with branch 1 at i1r1_mv and the drawn ladder ratio."""
    array = cell("rppd_bandgap")
    ladder = array.tap_ohms()[-1] / array.group_ohms()["R1"]
    netlist = open(DROPS_BANDGAP).read().replace(".param i1r1 = 84m", f".param i1r1 = {i1r1_mv:.6f}m")
    return netlist.replace(".param ladder = 4.79", f".param ladder = {ladder:.12g}")


def crossing(function, low=1e3, high=1e9):
    """Frequency where a falling function of frequency crosses zero, by bisection on a log scale."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if function(middle) > 0 else (low, middle)
    return low


# DECK STRUCTURE
@pytest.mark.parametrize("name", DECKS)
def test_deck_wires_the_contract_ports_at_code_8(name):
    text = open(deck(name)).read()
    cellname = "bandgap_core" if name == "loop" else "bandgap"
    ports = CORE_PORTS if name == "loop" else PORTS
    instances = re.findall(rf"^xdut (.*) {cellname}$", text, flags=re.M)
    assert len(instances) == 1
    assert instances[0].split() == ["0" if port == "VSSA" else port.lower() for port in ports]

    assert re.search(r"^vdda vdda 0 (dc )?\{vdd\}( ac 1)?$", text, flags=re.M)
    assert re.search(r"^etrim3 trim3 0 vdda 0 1$", text, flags=re.M)
    for bit in range(3):
        assert re.search(rf"^vtrim{bit} trim{bit} 0 0$", text, flags=re.M)
    # the startup run from off begins in power-down, with EN rising at the start
    enables = {"pd": r"^ven en 0 0$", "startup": r"^ven en 0 dc \{vdd\} pwl\(0 \{\(1 - off\) \* vdd\} 10n \{vdd\}\)$"}
    enable = enables.get(name, r"^een en 0 vdda 0 1$")
    assert re.search(enable, text, flags=re.M)
    assert re.search(r"^cload vref 0 5p$", text, flags=re.M)
    assert re.search(r"^xsink sink sink 0 0 sg13_hv_nmos ", text, flags=re.M)


@pytest.mark.parametrize("name", ["dcop", "vdda"])
def test_branch_ratios_follow_the_drawn_array(name):
    text = open(deck(name)).read()

    # the sizing's include gives the ratios, so the deck defines none of its own
    assert re.search(r"^let i1r1 = v\(xdut\.l\) / bandgap_rl_over_r1 - i2r1$", text, flags=re.M)
    assert re.search(r"^let i3r1 = \(v\(xdut\.t15\) - v\(xdut\.c3\)\) / bandgap_ladder_over_r1$", text, flags=re.M)
    assert not re.search(r"^\.(cs)?param (unit|trim|\w*_over_r1)\b", text, flags=re.M)

    # the include sits last in the header, as in signoff's own
    assert header(3.3)[-1] == f'.include "{RATIOS}"'
    defined = re.findall(r"^\.csparam (\w+) = ", RATIOS.read_text(), flags=re.M)
    assert {"bandgap_rl_over_r1", "bandgap_ladder_over_r1"} <= set(defined)


def test_psr_source_carries_the_corner_supply():
    assert re.search(r"^vdda vdda 0 dc \{vdd\} ac 1$", open(deck("psr")).read(), flags=re.M)


# OPERATING POINT
def test_dcop_supply_current_covers_the_branches(tmp_path):
    result, figures = run_seeded_bench(tmp_path, "dcop")
    assert result.returncode == 0, result.stderr[-3000:]
    r1_ohm = cell("rppd_bandgap").group_ohms()["R1"]
    branches = [only(figures, f"i{branch}r1_mv") / 1000 / r1_ohm * 1e6 for branch in (1, 2, 3)]
    iptat = only(figures, "iptat_ua")
    idda = only(figures, "idda_ua")
    assert 0.5 < only(figures, "vref_untrimmed_v") < 2.0

    # MPI is an MP3 unit, so IPTAT checks the ladder reading with R1 at typical
    ratios = dict(cell("mirror_bg_pmos").outputs)
    assert iptat == pytest.approx(branches[2] * ratios["MPI"] / ratios["MP3"], rel=0.05)
    assert branches[0] == pytest.approx(branches[2], rel=0.02)

    # the amplifier, its bias and the start-up draw less than the core
    core = sum(branches) + iptat
    assert core < idda < 2 * core


# I1 over I3 just inside and just past 5 %, either side
@pytest.mark.parametrize("i1r1_mv, printed", [(84 * 1.049, True), (84 * 1.051, False), (84 * 0.951, True),
                                             (84 * 0.949, False)])
def test_dcop_prints_vref_only_where_the_branches_agree(tmp_path, i1r1_mv, printed):
    result, figures = run_bench(tmp_path, "dcop", netlists=[held_drops(i1r1_mv)])
    assert result.returncode == 0, result.stdout[-3000:]
    assert only(figures, "i1r1_mv") == pytest.approx(i1r1_mv, rel=1e-6)
    assert only(figures, "i3r1_mv") == pytest.approx(84, rel=1e-6)
    assert only(figures, "branch_mismatch_pct") == pytest.approx(100 * abs(i1r1_mv / 84 - 1), rel=1e-4)
    assert only(figures, "idda_ua") == pytest.approx(1e6 * 3.3 / 330e3 + 3, rel=1e-6)
    assert only(figures, "iptat_ua") == pytest.approx(3, rel=1e-6)
    assert ("vref_untrimmed_v" in figures) == printed
    if printed:
        assert only(figures, "vref_untrimmed_v") == pytest.approx(1.04)


def test_pd_reads_nanoamps(tmp_path):
    result, figures = run_bench(tmp_path, "pd", netlists=[held_drops()])
    assert result.returncode == 0, result.stdout[-3000:]
    assert only(figures, "idda_off_na") == pytest.approx(1e9 * 3.3 / 330e3 + 3000, rel=1e-6)
    assert only(figures, "iptat_off_na") == pytest.approx(3000, rel=1e-6)


# the sweep carries the 3.3 V point down, and the figures are read at the corner's own supply
def test_pd_reads_at_the_low_supply(tmp_path):
    result, figures = run_bench(tmp_path, "pd", netlists=[held_drops()], vdd=1.65)
    assert result.returncode == 0, result.stdout[-3000:]
    assert only(figures, "idda_off_na") == pytest.approx(1e9 * 1.65 / 330e3 + 3000, rel=1e-6)


def test_pd_supply_below_the_sweep_prints_nothing(tmp_path):
    result, figures = run_bench(tmp_path, "pd", netlists=[held_drops()], vdd=1.55)
    assert "idda_off_na" not in figures
    assert "iptat_off_na" not in figures


def test_pd_prints_on_the_block(tmp_path):
    result, figures = run_bench(tmp_path, "pd")
    assert result.returncode == 0, result.stdout[-3000:]
    assert only(figures, "idda_off_na") > 0


# SUPPLY REJECTION
def test_psr_reads_a_known_rejection(tmp_path):
    result, figures = run_bench(tmp_path, "psr", netlists=[held_drops()])
    assert result.returncode == 0, result.stdout[-3000:]
    assert only(figures, "psr_1khz_db") == pytest.approx(20 * math.log10(1e-3 / abs(1 + 0.1j)), abs=0.01)


def test_psr_prints_on_the_block(tmp_path):
    result, figures = run_seeded_bench(tmp_path, "psr", vdd=1.65)
    assert result.returncode == 0, result.stderr[-3000:]
    assert only(figures, "psr_1khz_db") < 0


# LOOP
def test_tian_probe_reads_a_known_loop(tmp_path):
    result, figures = run_bench(tmp_path, "loop", netlists=[open(KNOWN_LOOP).read()])
    assert result.returncode == 0, result.stdout[-3000:]

    def phase_deg(frequency):
        return -sum(math.degrees(math.atan(frequency / pole)) for pole in LOOP_POLES_HZ)

    crossover = crossing(lambda frequency: abs(known_loop(frequency)) - 1)
    turn = crossing(lambda frequency: phase_deg(frequency) + 180)
    assert only(figures, "dc_gain_db") == pytest.approx(20 * math.log10(LOOP_GAIN), abs=0.01)
    assert only(figures, "ugf_khz") == pytest.approx(crossover / 1000, rel=0.005)
    assert only(figures, "phase_margin_deg") == pytest.approx(180 + phase_deg(crossover), abs=0.1)
    assert only(figures, "gain_margin_db") == pytest.approx(-20 * math.log10(abs(known_loop(turn))), abs=0.05)


@pytest.mark.parametrize("gain", ["0.5", "-1000"])
def test_loop_without_crossover_or_with_positive_gain_prints_no_margin(tmp_path, gain):
    netlist = open(KNOWN_LOOP).read().replace(".param gain = 1000", f".param gain = {gain}")
    result, figures = run_bench(tmp_path, "loop", netlists=[netlist])
    assert "dc_gain_db" in figures, result.stdout[-3000:]
    assert "phase_margin_deg" not in figures and "ugf_khz" not in figures


def test_loop_margin_on_the_core_falls_with_a_tenth_of_the_miller_capacitor(tmp_path):
    netlist = block("bandgap_core").netlist()
    result, figures = run_seeded_bench(tmp_path, "loop", netlists=[netlist])
    assert result.returncode == 0, result.stderr[-3000:]
    margin = only(figures, "phase_margin_deg")
    assert only(figures, "ugf_khz") > 0

    # a tenth of the plates' area, in one plate
    body = re.search(r"^\.subckt cmim_miller TOP BOT VSSA\n(.*?)^\.ends cmim_miller$", netlist, flags=re.M | re.S)
    plates = re.findall(r"^x\S+ TOP BOT cap_cmim w=(\S+)u l=(\S+)u$", body[1], flags=re.M)
    assert plates and len(plates) == len(body[1].splitlines())
    side = math.sqrt(sum(float(width) * float(length) for width, length in plates) / 10)
    shrunk = netlist.replace(body[1], f"xc TOP BOT cap_cmim w={side:.3f}u l={side:.3f}u\n")
    (tmp_path / "shrunk").mkdir()
    result, figures = run_seeded_bench(tmp_path / "shrunk", "loop", netlists=[shrunk])
    assert result.returncode == 0, result.stderr[-3000:]
    assert only(figures, "phase_margin_deg") < margin - 10


# START-UP
def test_startup_reads_a_known_settling(tmp_path):
    result, figures = run_bench(tmp_path, "startup", netlists=[open(RC_BANDGAP).read()])
    assert result.returncode == 0, result.stdout[-3000:]

    # error (VDDA - 1 V) exp(-t / 10 us) from off and 1 V exp(-t / 10 us) from on, largest at 100 us
    for state, start_v in (("off", 3.3 - 1), ("on", 1.0)):
        assert only(figures, f"settle_{state}_us") == pytest.approx(10 * math.log(start_v / 0.01), rel=2e-3)
        assert only(figures, f"{state}_error_mv") == pytest.approx(1000 * start_v * math.exp(-10), rel=0.02)


# a slow decay puts the worst error at 100 us, a growing one (negative time constant) at 200 us
@pytest.mark.parametrize("tau_us, worst_us", [(100, 100), (-100, 200)])
def test_startup_that_never_settles_reads_the_whole_run(tmp_path, tau_us, worst_us):
    netlist = open(RC_BANDGAP).read().replace(".param tau = 10u", f".param tau = {tau_us}u")
    result, figures = run_bench(tmp_path, "startup", netlists=[netlist])
    assert result.returncode == 0, result.stdout[-3000:]
    for state, start_v in (("off", 3.3 - 1), ("on", 1.0)):
        assert only(figures, f"settle_{state}_us") == pytest.approx(200, rel=1e-6)
        worst_mv = 1000 * start_v * math.exp(-worst_us / tau_us)
        assert only(figures, f"{state}_error_mv") == pytest.approx(worst_mv, rel=0.02)


# the error from off ends just inside or just past 10 mV at 200 us
@pytest.mark.parametrize("end_mv, settled", [(9.9, True), (10.1, False)])
def test_startup_settling_band_edge(tmp_path, end_mv, settled):
    tau_us = 200 / math.log(2300 / end_mv)
    netlist = open(RC_BANDGAP).read().replace(".param tau = 10u", f".param tau = {tau_us:.9f}u")
    result, figures = run_bench(tmp_path, "startup", netlists=[netlist])
    assert result.returncode == 0, result.stdout[-3000:]
    if settled:
        assert only(figures, "settle_off_us") == pytest.approx(tau_us * math.log(230), abs=0.2)
        assert only(figures, "settle_off_us") < 199.9
    else:
        assert only(figures, "settle_off_us") == pytest.approx(200, rel=1e-6)


def test_startup_window_past_the_run_prints_nothing(tmp_path):
    bench = planted(tmp_path, deck("startup"), replace=[
        ("meas tran off_end find v(vref) at=200u", "meas tran off_end find v(vref) at=250u"),
        ("meas tran off_worst max error from=100u to=200u", "meas tran off_worst max error from=100u to=250u")])
    result, figures = run_bench(tmp_path, "startup", netlists=[open(RC_BANDGAP).read()], bench=bench)
    assert "off_error_mv" not in figures and "settle_off_us" not in figures
    assert "on_error_mv" in figures and "settle_on_us" in figures


def test_startup_prints_both_states_on_the_block(tmp_path):
    result, figures = run_seeded_bench(tmp_path, "startup")
    assert result.returncode == 0, result.stderr[-3000:]
    for state in ("off", "on"):
        assert 0 <= only(figures, f"{state}_error_mv") < 1000
        assert 0 <= only(figures, f"settle_{state}_us") < 200


def without_both_start_ups():
    """The core start-up's injection into x and the bias start-up's kick, both drawn open."""
    cut = block("bandgap").netlist()
    for device in (r"X SENSE VDDA NW sg13_hv_pmos", r"PD KICK BN VSSA sg13_hv_nmos"):
        cut, count = re.subn(rf"^x\S+ {device} .*\n", "", cut, flags=re.M)
        assert count == 1, device
    return cut


def port_moved(netlist, instance, cell_name, port, old, new):
    ports = re.search(rf"^\.subckt {cell_name} (.*)$", netlist, flags=re.M)[1].split()
    lines = re.findall(rf"^{instance} .* {cell_name}$", netlist, flags=re.M)
    assert len(lines) == 1
    words = lines[0].split()
    assert words[1 + ports.index(port)] == old
    words[1 + ports.index(port)] = new
    return netlist.replace(lines[0], " ".join(words))


def injectors_on_their_sources():
    """The cut of tests/cases/faults/startup_removed.patch: each injector's drain on its own source."""
    netlist = block("bandgap").netlist()
    netlist = port_moved(netlist, "xweak", "switch_weak_pmos", "X", "x", "VDDA")
    return port_moved(netlist, "xswitch_n", "switch_nmos", "PD", "pd", "bn")


def core_injector_off_x():
    """The core's injector alone moved off X, the bias cell's kick left in."""
    return port_moved(block("bandgap").netlist(), "xweak", "switch_weak_pmos", "X", "x", "x_open")


# The seed decks kick X and BN with bench currents, so the seed is the on state even with the start-up cut, and
# only the forced-off transient shows the cut.
@pytest.mark.parametrize("cut", [without_both_start_ups, injectors_on_their_sources],
                         ids=["both_start_ups_open", "injectors_on_their_sources"])
def test_startup_cut_reads_bad(tmp_path, cut):
    result, figures = run_seeded_bench(tmp_path, "startup", netlists=[cut()])
    assert "off_error_mv" in figures, result.stderr[-3000:]
    assert only(figures, "off_error_mv") > 10
    assert only(figures, "settle_off_us") == pytest.approx(200, rel=1e-6)


# Listed miss (B4 of doc/design_review.rst): with only the core injector cut, the bias cell's kick and the second
# stage's sink still start the core at typical 3.3 V (about 8 us from off), so this cut does not read bad.
@pytest.mark.xfail(strict=True, reason="listed miss B4: the core starts without its own injector")
def test_core_injector_alone_cut_reads_bad(tmp_path):
    result, figures = run_seeded_bench(tmp_path, "startup", netlists=[core_injector_off_x()])
    assert "off_error_mv" in figures, result.stderr[-3000:]
    assert only(figures, "off_error_mv") > 10


# LINE SWEEP
def read_table(folder, first=3.3, last=1.65):
    rows = [row.split() for row in (folder / "vdda.dat").read_text().split("\n") if row.strip()]
    assert len(rows) == 166 and {len(row) for row in rows} == {10}
    assert float(rows[0][0]) == pytest.approx(first) and float(rows[-1][0]) == pytest.approx(last)
    return rows


def post(folder):
    return subprocess.run([sys.executable, "-m", "pegref.analysis.vdda", str(folder / "vdda.dat")], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_vdda_table_feeds_the_post_command(tmp_path):
    result, figures = run_bench(tmp_path, "vdda", netlists=[held_drops()])
    assert result.returncode == 0, result.stdout[-3000:]
    assert figures == {}
    rows = read_table(tmp_path)

    # columns: VDDA, VREF, I1 R1, I3 R1, IPTAT, each after the sweep
    assert [float(word) for word in rows[0][1::2]] == pytest.approx([3.3, 1.04, 0.084, 0.084, 3e-6], rel=1e-6)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert float(re.search(r"^vref_change_mv = (\S+)$", done.stdout, flags=re.M)[1]) == pytest.approx(1.65, rel=1e-3)


# the sweep starts at the corner's supply, where the seed settled
@pytest.mark.parametrize("vdd, last", [(3.3, 1.65), (1.65, 3.3)])
def test_vdda_prints_on_the_block(tmp_path, vdd, last):
    command = f"{sys.executable} -m pegref.analysis.vdda $SIGNOFF_DIR/vdda.dat"
    result, figures = run_seeded_bench(tmp_path, "vdda", vdd=vdd, post=command)
    assert result.returncode == 0, result.stderr[-3000:]
    read_table(tmp_path, first=vdd, last=last)
    assert len(figures.get("vref_change_mv", [])) == 1, result.stdout[-3000:]


# MISSING CELL
@pytest.mark.parametrize("name", DECKS)
def test_missing_cell_prints_no_figure(tmp_path, name):
    result, figures = run_bench(tmp_path, name, netlists=[cell("pair_bg").netlist()])
    assert result.returncode != 0
    assert "unknown subckt" in (result.stdout + result.stderr).lower()
    assert figures == {}
    assert not (tmp_path / "vdda.dat").exists()
