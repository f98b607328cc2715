"""Strike runs in ngspice: pulses, polarity and the hand calculation"""

import os
import subprocess
from pathlib import Path

import pytest

from blaze_divider import ngspice, states
from blaze_divider.qcrit import divider, search, strike
from blaze_divider.qcrit.pulses import PULSES, integral

VDD = 3.3
HEADER = f".temp 25\n.param vdd={VDD}\nvss VSS 0 0\nvdd VDD 0 {{vdd}}\n"


def capacitor(level, extra=""):
    """A 10 fF node with no restoring device"""
    circuit = HEADER + "c1 n 0 10f\n" + extra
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
    circuit = HEADER + "c1 a 0 10f\nc2 b 0 10f\n"
    target = strike.Target(name="two nodes", circuit=circuit, struck="a", expected={"a": 1, "b": 0},
                           vdd=VDD, pairs=[("a", "b")])
    with strike.Striker(target, "study", tmp_path) as striker:
        assert striker.flips(0.0) is False
        with pytest.raises(strike.Undecided):
            striker.flips(60.0)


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
