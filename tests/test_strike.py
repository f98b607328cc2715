"""Strike runs in ngspice: pulses, polarity and the hand calculation"""

import os
import re
import subprocess
from pathlib import Path

import pytest

from blaze_divider import ngspice, states
from blaze_divider.corners import own_header
from blaze_divider.qcrit import divider, search, strike
from blaze_divider.qcrit.pulses import PULSES, integral

VDD = 3.3
HEADER = f".temp 25\n.param vdd={VDD}\nvss VSS 0 0\nvdd VDD 0 {{vdd}}\n"


def restorer(node, opens=2.5):
    """A source that pulls node to the nearer rail from opens ns on, after the pulse has ended"""
    return (f"vgate_{node} gate_{node} 0 pwl(0 0 {opens}n 0 {opens + 0.1:g}n 1)\n"
            f"brestore_{node} {node} 0 i=v(gate_{node})*(v({node})-{VDD / 2}*(1+tanh((v({node})-{VDD / 2})/0.01)))/1k\n")


def capacitor(level, extra="", opens=2.5):
    """A 10 fF node, left alone through the strike and then pulled to the nearer rail"""
    circuit = HEADER + "c1 n 0 10f\n" + ("" if opens is None else restorer("n", opens)) + extra
    return strike.Target(name=f"capacitor at {level}", circuit=circuit, struck="n",
                         expected={"n": level}, vdd=VDD)


@pytest.mark.parametrize("pulse", sorted(PULSES))
def test_pulse_formula_carries_its_charge(pulse):
    charge = integral(PULSES[pulse], 1e-15)
    print(f"{pulse}: {charge / 1e-15:.5f} of 1 fC")
    assert charge == pytest.approx(1e-15, rel=0.005)


@pytest.mark.parametrize("pulse", sorted(PULSES))
def test_pulse_in_ngspice_carries_its_charge(pulse, tmp_path):
    target = strike.Target(name="held node", circuit=HEADER + "vhold n 0 dc 1\n", struck="n",
                           expected={"n": 1}, vdd=VDD)
    deck = strike.deck(target, pulse).replace(f".ic v(n)={VDD:g}\n", "")
    deck = deck.replace(".end\n", ".control\nalter vcharge dc=100\ntran 20p 3n\n"
                        "meas tran q integ i(vhold) from=0 to=3n\n.endc\n.end\n")
    (tmp_path / "pulse.sp").write_text(deck)
    ngspice.prepare(tmp_path)
    out = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2")).stdout
    found = [line.split("=")[1].split()[0] for line in out.splitlines() if line.lower().startswith("q ")]
    assert len(found) == 1, out[-2000:]
    delivered = abs(float(found[0]))
    print(f"{pulse}: ngspice delivered {delivered / 1e-15:.3f} fC of 100")
    assert delivered == pytest.approx(100e-15, rel=0.005)


@pytest.mark.parametrize("pulse", sorted(PULSES))
@pytest.mark.parametrize("level", [1, 0])
def test_capacitor_flips_at_half_the_supply(level, pulse, tmp_path):
    # C * VDD / 2 = 10 fF * 3.3 V / 2
    expected = 16.5
    with strike.Striker(capacitor(level), pulse, tmp_path) as striker:
        found = search.search(striker.flips)
    print(f"capacitor at {level}, {pulse}: {found}")
    assert found.low < expected <= found.high + 1e-9


def test_leaking_node_fails_its_control(tmp_path):
    with strike.Striker(capacitor(1, "rleak n 0 250k\n"), "study", tmp_path) as striker:
        with pytest.raises(search.NoHold):
            search.search(striker.flips)


def test_state_not_set_fails(tmp_path):
    # A source holds the node at 0 whatever .ic asks
    target = capacitor(1, "vtie n 0 0\n")
    with strike.Striker(target, "study", tmp_path) as striker:
        with pytest.raises(strike.SetupError):
            striker.flips(0.0)


def test_latch_pair_that_agrees_is_undecided(tmp_path):
    # Both nodes end at VSS, so only the pair leaves the state open
    circuit = HEADER + "c1 a 0 10f\nc2 b 0 10f\n" + restorer("a") + restorer("b")
    target = strike.Target(name="two nodes", circuit=circuit, struck="a", expected={"a": 1, "b": 0},
                           vdd=VDD, pairs=[("a", "b")])
    with strike.Striker(target, "study", tmp_path) as striker:
        assert striker.flips(0.0) is False
        with pytest.raises(strike.Undecided):
            striker.flips(60.0)


def test_node_between_the_rails_is_undecided(tmp_path):
    # 10 fF at 3.3 V less 16 fC stays near 1.7 V with nothing to restore it
    with strike.Striker(capacitor(1, opens=None), "study", tmp_path) as striker:
        assert striker.flips(0.0) is False
        with pytest.raises(strike.Undecided, match="n reads 1.7"):
            striker.flips(16.0)


@pytest.mark.parametrize("charge, flipped", [(20.0, True), (12.0, False)])
def test_late_settling_node_is_read_later(tmp_path, charge, flipped):
    # The node settles between the second and the third read
    opens = (strike.STRIKE + (strike.READS[1] + strike.READS[2]) / 2) * 1e9
    with strike.Striker(capacitor(1, opens=opens), "study", tmp_path) as striker:
        assert striker.flips(charge) is flipped


def test_node_settling_after_the_last_read_is_undecided(tmp_path):
    opens = (strike.STRIKE + strike.READS[-1]) * 1e9 + 0.5
    with strike.Striker(capacitor(1, opens=opens), "study", tmp_path) as striker:
        with pytest.raises(strike.Undecided):
            striker.flips(20.0)


def fake_ngspice(tmp_path, body):
    """A stand-in for ngspice that answers every request with body"""
    program = tmp_path / "fake_ngspice"
    program.write_text("#!/bin/sh\nwhile read line; do\n  case \"$line\" in\n"
                       f"    echo*) {body}; echo \"${{line#echo }}\" ;;\n"
                       "    quit) exit 0 ;;\n  esac\ndone\n")
    program.chmod(0o755)
    (tmp_path / "deck.sp").write_text("* deck\n.end\n")
    return str(program)


@pytest.mark.parametrize("body, message", [
    ("echo 'b_n = 3.3'", "no value for a_n"),
    ("echo 'b_n = 3.3'; echo 'a_n = garbage'", "not a number"),
    ("echo 'b_n = 3.3'; echo 'a_n = nan'", "a_n = nan"),
    ("echo 'Error: unknown subckt: xdut'", "unknown subckt"),
])
def test_missing_or_garbled_output_fails(tmp_path, body, message):
    program = fake_ngspice(tmp_path, body)
    with pytest.raises(ngspice.SimulationError, match=message):
        with ngspice.Session(tmp_path / "deck.sp", program=program) as session:
            values = session.ask(["tran 20p 3n"])
            ngspice.number(values, "b_n")
            ngspice.number(values, "a_n")


def test_ngspice_that_stops_fails(tmp_path):
    program = tmp_path / "gone"
    program.write_text("#!/bin/sh\nexit 3\n")
    program.chmod(0o755)
    (tmp_path / "deck.sp").write_text("* deck\n.end\n")
    with pytest.raises(ngspice.SimulationError, match="stopped"):
        ngspice.Session(tmp_path / "deck.sp", program=str(program))


def test_missing_program_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\n.end\n")
    with pytest.raises(ngspice.SimulationError, match="cannot start"):
        ngspice.Session(tmp_path / "deck.sp", program=str(tmp_path / "nothing"))


@pytest.mark.parametrize("q", [0, 1])
@pytest.mark.parametrize("clk", [0, 1])
def test_divider_states_agree_with_the_circuit(q, clk):
    levels = states.levels(q, clk)
    for latch in ("m", "s"):
        assert levels[f"{latch}_y"] == 1 - levels[f"{latch}_x"]
        assert levels[f"{latch}_f"] == levels[f"{latch}_x"]

    # Q and qm are the inverse of s_y, and the open latch follows its input
    assert levels["s_y"] == 1 - q
    assert levels["qm"] == q
    if clk:
        assert levels["s_x"] == levels["m_y"]
    else:
        assert levels["m_x"] == levels["qm"]
    assert states.storing(clk) == ("m" if clk else "s")


def test_storage_nodes_follow_the_netlist():
    plain = ".subckt bd33_a CLK Q VDD VSS\nX1 m_y m_x VSS VSS n\nX2 s_y s_x VSS VSS n\n.ends\n"
    hard = plain.replace("bd33_a", "bd33_b").replace(".ends", "X3 m_f m_y VSS VSS n\n.ends")
    assert divider.storage_nodes(plain, "bd33_a", 1) == ["m_x", "m_y"]
    assert divider.storage_nodes(plain + hard, "bd33_b", 1) == ["m_x", "m_y", "m_f"]
    with pytest.raises(ValueError):
        divider.storage_nodes(plain, "bd33_missing", 1)
    assert divider.compared("s_f") == "s_x" and divider.compared("m_y") == "m_y"


def stalling_ngspice(tmp_path, failures):
    """A stand-in for ngspice whose first transients stop with a time step too small"""
    program = tmp_path / "stalling_ngspice"
    program.write_text(
        "#!/bin/sh\ncount=0\nwhile read line; do\n  case \"$line\" in\n"
        "    tran*) count=$((count + 1)); if [ $count -le " + str(failures) + " ]; then\n"
        "      echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-09'; fi ;;\n"
        "    meas*) set -- $line; echo \"$3 = 3.3\" ;;\n"
        "    echo*) echo \"${line#echo }\" ;;\n"
        "    quit) exit 0 ;;\n  esac\ndone\n")
    program.chmod(0o755)
    return str(program)


@pytest.mark.parametrize("failures", [1, 2])
def test_stalled_run_is_tried_again(tmp_path, failures):
    program = stalling_ngspice(tmp_path, failures)
    with strike.Striker(capacitor(1), "study", tmp_path, program=program) as striker:
        assert striker.flips(100.0) is False
        assert striker.retries == failures


def test_run_that_stalls_every_time_fails(tmp_path):
    program = stalling_ngspice(tmp_path, len(strike.ATTEMPTS))
    with strike.Striker(capacitor(1), "study", tmp_path, program=program) as striker:
        with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
            striker.flips(100.0)


class StubSession:
    """Answers a Striker's measures from set volts, in place of ngspice"""

    def __init__(self, volts, before):
        self.volts, self.before = volts, before
        self.stops = []

    def ask(self, commands):
        values = {}
        stop = None
        for command in commands:
            words = command.split()
            if words[0] == "tran":
                stop = float(words[2].rstrip("n"))
                self.stops.append(stop)
            if words[0] != "meas":
                continue
            name, node = words[2], re.fullmatch(r"v\((.+)\)", words[4])[1]
            at = float(words[5].removeprefix("at=").rstrip("n"))

            # Answer nothing past the end of the run, as ngspice does
            if stop is None or at > stop + 1e-9:
                continue
            if name.startswith("b_"):
                values[name] = str(self.before[node])
            else:
                index = int(name[1:name.index("_")])
                values[name] = str(self.volts[node][index])
        return values

    def close(self):
        pass


def stubbed(monkeypatch, tmp_path, expected, volts, pairs=()):
    """A Striker on a stub session; volts gives each net's volts at every read"""
    before = {node: VDD * level for node, level in expected.items()}
    session = StubSession(volts, before)
    monkeypatch.setattr(strike, "prepare", lambda folder: folder.mkdir(parents=True, exist_ok=True))
    monkeypatch.setattr(strike, "Session", lambda path, program: session)
    target = strike.Target(name="stub", circuit="", struck=next(iter(expected)), expected=expected,
                           vdd=VDD, pairs=list(pairs))
    return strike.Striker(target, "study", tmp_path), session


def every_read(volts):
    return [volts] * len(strike.READS)


def near(rail, fraction):
    """Volts fraction of VDD away from a rail, towards the other, or beyond the rail where negative"""
    return VDD * fraction if rail == 0 else VDD * (1 - fraction)


def test_a_decided_first_read_takes_one_short_run(monkeypatch, tmp_path):
    striker, session = stubbed(monkeypatch, tmp_path, {"n": 1}, {"n": every_read(VDD)})
    assert striker.flips(1.0) is False
    assert len(strike.READS) == strike.LATER_READS + 1 and strike.LATER_READS >= 1
    assert session.stops == [pytest.approx((strike.STRIKE + strike.READS[0]) * 1e9)]
    assert striker.runs == 1
    print(f"reads at {[round(read * 1e9, 3) for read in strike.READS]} ns after the strike")


def test_an_undecided_first_read_runs_again_to_the_last_read(monkeypatch, tmp_path):
    volts = {"n": [VDD / 2] + [VDD] * strike.LATER_READS}
    striker, session = stubbed(monkeypatch, tmp_path, {"n": 1}, volts)
    assert striker.flips(1.0) is False
    print(f"runs stopped at {session.stops} ns")
    assert session.stops == [pytest.approx((strike.STRIKE + strike.READS[0]) * 1e9),
                             pytest.approx((strike.STRIKE + strike.READS[-1]) * 1e9)]
    assert striker.runs == 2


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("rail", [0, 1])
@pytest.mark.parametrize("level", [0, 1])
def test_net_just_outside_the_band_is_undecided(monkeypatch, tmp_path, rail, level, side):
    volts = {"n": every_read(near(rail, 0.11 * side))}
    striker, _ = stubbed(monkeypatch, tmp_path, {"n": level}, volts)
    print(f"n at {volts['n'][0]:.3f} V, expected {level}")
    with pytest.raises(strike.Undecided, match="n reads"):
        striker.flips(5.0)


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("rail", [0, 1])
@pytest.mark.parametrize("level", [0, 1])
def test_net_just_inside_the_band_is_decided(monkeypatch, tmp_path, rail, level, side):
    volts = {"n": every_read(near(rail, 0.09 * side))}
    striker, _ = stubbed(monkeypatch, tmp_path, {"n": level}, volts)
    print(f"n at {volts['n'][0]:.3f} V, expected {level}")
    assert striker.flips(5.0) is (rail != level)


@pytest.mark.parametrize("unsettled", ["a", "b"])
def test_one_unsettled_net_of_two_leaves_the_run_undecided(monkeypatch, tmp_path, unsettled):
    volts = {"a": every_read(near(1, 0.09)), "b": every_read(near(0, 0.09))}
    volts[unsettled] = every_read(near(1 if unsettled == "a" else 0, 0.11))
    striker, _ = stubbed(monkeypatch, tmp_path, {"a": 1, "b": 0}, volts)
    with pytest.raises(strike.Undecided, match=f"{unsettled} reads"):
        striker.flips(5.0)


@pytest.mark.parametrize("index", range(1, len(strike.READS)))
@pytest.mark.parametrize("flipped", [True, False])
def test_late_read_decides(monkeypatch, tmp_path, index, flipped):
    # Unsettled up to the read at index, then at a rail
    rail = 0.0 if flipped else VDD
    reads = [VDD / 2] * index + [rail] * (len(strike.READS) - index)
    striker, _ = stubbed(monkeypatch, tmp_path, {"n": 1}, {"n": reads})
    print(f"n reads {reads}")
    assert striker.flips(5.0) is flipped


@pytest.mark.parametrize("reads, flipped", [
    ([VDD / 2, 0.1, VDD - 0.1, VDD - 0.1], True),
    ([VDD / 2, VDD - 0.1, 0.1, 0.1], False),
])
def test_first_decided_read_wins(monkeypatch, tmp_path, reads, flipped):
    striker, _ = stubbed(monkeypatch, tmp_path, {"n": 1}, {"n": reads})
    assert striker.flips(5.0) is flipped


@pytest.mark.parametrize("early", ["a", "b"])
def test_nets_settling_at_different_reads_are_read_together(monkeypatch, tmp_path, early):
    # The early net holds at the first read and has flipped by the third, when the late net settles
    expected = {"a": 1, "b": 0}
    late = "b" if early == "a" else "a"
    count = len(strike.READS)
    volts = {
        early: [VDD * expected[early]] * 2 + [VDD * (1 - expected[early])] * (count - 2),
        late: [VDD / 2] * 2 + [VDD * expected[late]] * (count - 2),
    }
    striker, _ = stubbed(monkeypatch, tmp_path, expected, volts)
    print(f"reads {volts}")
    assert striker.flips(5.0) is True


def test_reads_after_the_deciding_one_are_not_looked_at(monkeypatch, tmp_path):
    reads = [VDD / 2] + [0.0] * (len(strike.READS) - 2) + [VDD / 2]
    striker, _ = stubbed(monkeypatch, tmp_path, {"n": 1}, {"n": reads})
    print(f"n reads {reads}")
    assert striker.flips(5.0) is True


@pytest.mark.parametrize("first", ["x", "y"])
def test_pair_at_one_rail_waits_for_a_later_read(monkeypatch, tmp_path, first):
    # Both nodes of the latch at VSS, until one of them rises at the second read
    later = [0.0] + [VDD] * (len(strike.READS) - 1)
    volts = {"x": [0.0] * len(strike.READS), "y": [0.0] * len(strike.READS)}
    volts[first] = later
    striker, _ = stubbed(monkeypatch, tmp_path, {"x": 1, "y": 0}, volts, pairs=[("x", "y")])
    assert striker.flips(5.0) is (first == "y")
    volts[first] = [0.0] * len(strike.READS)
    striker, _ = stubbed(monkeypatch, tmp_path, {"x": 1, "y": 0}, volts, pairs=[("x", "y")])
    with pytest.raises(strike.Undecided, match="x and y both read"):
        striker.flips(5.0)


@pytest.mark.parametrize("answer", ["missing", "garbled"])
@pytest.mark.parametrize("spoilt", [0, len(strike.READS) - 1])
def test_missing_or_garbled_read_fails(monkeypatch, tmp_path, answer, spoilt):
    # The first read is undecided, so the longer run's reads are needed too
    volts = {"n": [VDD / 2] + [VDD] * strike.LATER_READS}
    striker, session = stubbed(monkeypatch, tmp_path, {"n": 1}, volts)
    asked = session.ask

    def spoiled(commands):
        values = asked(commands)
        name = f"r{spoilt}_n"
        if name in values:
            if answer == "missing":
                del values[name]
            else:
                values[name] = "garbage"
        return values

    session.ask = spoiled
    with pytest.raises(ngspice.SimulationError, match=f"r{spoilt}_n"):
        striker.flips(5.0)


@pytest.mark.parametrize("cell", ["bd33_div2_1", "bd33_div2h20_1"])
def test_qm_stores_in_no_state(tmp_path, cell):
    # qm is driven from s_y in every state, so even 2,000 fC on it leaves the phase
    netlist = Path(__file__).resolve().parents[1] / "build/extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make extract first"
    header, vdd = own_header("typ")
    for state in states.STATES:
        target = divider.target(netlist, header, cell, "qm", state, vdd)
        with strike.Striker(target, "study", tmp_path / f"q{state[0]}c{state[1]}") as striker:
            flipped = striker.flips(2000.0)
        print(f"{cell} qm Q={state[0]} CLK={state[1]}: 2000 fC {'flips' if flipped else 'holds'}")
        assert not flipped
