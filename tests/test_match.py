import cmath
import math
import re
import shutil
import subprocess

import pytest

from ascstack import DesignError
from ascstack.design import match
from ascstack.design.inductor import Inductor
from ascstack.design.match import (InputMatch, OutputMatch, input_match, input_transfer_loss_db,
                                    least_input_transfer_loss_db, output_match)

OMEGA = 2 * math.pi * 2.45e9


def voltages_at(lines, probe, nodes, folder):
    """Node voltages for 1 A of AC into the probe node, in one ngspice .ac point."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = ["match check"] + lines + [f"Iprobe 0 {probe} dc 0 ac 1", ".control", "set num_threads=1",
                                      "ac lin 1 2.45e9 2.45e9"]
    for node in nodes:
        deck += [f"let {node}_re = real(v({node}))", f"let {node}_im = imag(v({node}))",
                 f'echo "{node}_re = $&{node}_re"', f'echo "{node}_im = $&{node}_im"']
    deck += [".endc", ".end"]
    (folder / "check.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = dict(re.findall(r"^(\w+_(?:re|im)) = (\S+)$", result.stdout, re.M))
    expected = {f"{node}_{part}" for node in nodes for part in ("re", "im")}
    assert set(figures) == expected, result.stdout[-2000:]
    return {node: complex(float(figures[f"{node}_re"]), float(figures[f"{node}_im"])) for node in nodes}


def ac_at(lines, probe, folder):
    """Impedance at a node."""
    return voltages_at(lines, probe, [probe], folder)[probe]


def admittance_lines(node, admittance):
    """A measured admittance as its parallel R-C equivalent at 2.45 GHz."""
    return [f"Rmeas_{node} {node} 0 {1 / admittance.real:.9e}", f"Cmeas_{node} {node} 0 {admittance.imag / OMEGA:.9e}"]


def output_deck(sized, drain_admittance):
    return ([sized.choke.subckt(), sized.shunt_inductor.subckt()] + admittance_lines("drain", drain_admittance)
            + [f"Xchoke drain vdd 0 {sized.choke.name}", f"Xshunt drain vdd 0 {sized.shunt_inductor.name}",
               "Vdd vdd 0 dc 3.3", f"Cseries drain load {sized.c_series:.9e}", "Rload load 0 50"])


def input_deck(sized, pin_admittance):
    return ([sized.shunt_inductor.subckt(), sized.series_inductor.subckt()] + admittance_lines("pin", pin_admittance)
            + [f"Xshunt source 0 0 {sized.shunt_inductor.name}",
               f"Xseries source pin 0 {sized.series_inductor.name}"])


def within(impedance, resistance):
    return abs(abs(impedance) / resistance - 1) <= 0.01 and abs(math.degrees(cmath.phase(impedance))) <= 1.0


def test_within_holds_one_percent_and_one_degree():
    assert within(80 * 1.0099, 80) and within(80 * 0.9901, 80)
    assert not within(80 * 1.0101, 80) and not within(80 * 0.9899, 80)
    assert within(cmath.rect(80, math.radians(0.99)), 80) and within(cmath.rect(80, math.radians(-0.99)), 80)
    assert not within(cmath.rect(80, math.radians(1.01)), 80)
    assert not within(cmath.rect(80, math.radians(-1.01)), 80)


# output match

@pytest.mark.parametrize("drain_admittance", [match.DRAIN_ADMITTANCE, complex(1.5e-3, 3.9e-3)])
def test_output_match_gives_the_drain_load_in_ngspice(drain_admittance, tmp_path):
    sized = output_match(drain_admittance)
    seen = ac_at(output_deck(sized, drain_admittance), "drain", tmp_path)
    assert within(seen, match.DRAIN_R), f"{abs(seen):.2f} ohm at {math.degrees(cmath.phase(seen)):.2f} deg"
    assert seen == pytest.approx(sized.drain_impedance(), rel=1e-4)


def test_output_network_loss_against_ngspice(tmp_path):
    # 1 A into the drain: the tile's own G_d || C_d takes v * Y_d, the network the rest
    sized = output_match(r_drain=80)
    voltages = voltages_at(output_deck(sized, match.DRAIN_ADMITTANCE), "drain", ["drain", "load"], tmp_path)
    drain, load = voltages["drain"], voltages["load"]
    into_network = (drain * (1 - drain * match.DRAIN_ADMITTANCE).conjugate()).real
    into_load = abs(load) ** 2 / 50
    assert sized.network_loss_db() == pytest.approx(10 * math.log10(into_network / into_load), abs=0.005)
    assert 0.3 < sized.network_loss_db() < 1.0


def test_input_network_loss_against_ngspice(tmp_path):
    sized = input_match()
    voltages = voltages_at(input_deck(sized, match.PIN_ADMITTANCE), "source", ["source", "pin"], tmp_path)
    into_match = voltages["source"].real
    into_pin = abs(voltages["pin"]) ** 2 * match.PIN_ADMITTANCE.real
    assert sized.network_loss_db() == pytest.approx(10 * math.log10(into_match / into_pin), abs=0.005)


def test_ideal_networks_lose_nothing():
    choke = Inductor("choke", 6, 288.2, 10, 5, math.inf, 0)
    assert output_match(choke=choke, q_shunt=math.inf, c_end=0).network_loss_db() == pytest.approx(0, abs=1e-9)
    assert input_match(q=math.inf, c_shunt=0, c_series=0).network_loss_db() == pytest.approx(0, abs=1e-9)


def test_output_check_catches_a_match_sized_without_the_drain_capacitance(tmp_path):
    # design review DR-9: sized for the drain's conductance alone
    sized = output_match(complex(match.DRAIN_ADMITTANCE.real, 0))
    seen = ac_at(output_deck(sized, match.DRAIN_ADMITTANCE), "drain", tmp_path)
    assert not within(seen, match.DRAIN_R)


# The hand calculations below are worked for these admittances, an earlier
# measurement of the tile, and pass them in rather than the module's defaults.
HAND_DRAIN = complex(0.82e-3, 7.2e-3)
HAND_PIN = complex(0.9e-3, 14e-3)


def test_output_match_ideal_against_hand_calculation():
    # Lossless choke of 10 nH and shunt inductor, no end capacitance.
    # The series branch carries 1/80 - 0.82 mS = 11.68 mS of conductance:
    #   50 / (50^2 + X^2) = 11.68 mS, so X = sqrt(50 / 11.68 mS - 50^2) = 42.20 ohm
    #   C_s = 1 / (omega X) = 1.539 pF
    # Its susceptance, X / (50^2 + X^2) = 9.858 mS, adds to the drain's 7.2 mS.
    # The choke cancels 1 / (omega 10 nH) = 6.496 mS, the shunt inductor the rest:
    #   L = 1 / (omega (7.2 + 9.858 - 6.496) mS) = 6.150 nH
    choke = Inductor("choke", 6, 288.2, 10, 5, math.inf, 0)
    conductance = 1 / 80 - 0.82e-3
    reactance = math.sqrt(50 / conductance - 50 ** 2)
    branch = reactance / (50 ** 2 + reactance ** 2)
    shunt = 1 / (OMEGA * (7.2e-3 + branch - 1 / (OMEGA * choke.inductance)))

    sized = output_match(HAND_DRAIN, choke, r_drain=80, q_shunt=math.inf, c_end=0)
    assert sized.c_series == pytest.approx(1 / (OMEGA * reactance), rel=1e-9)
    assert sized.shunt_target == pytest.approx(shunt, rel=1e-9)
    assert sized.c_series == pytest.approx(1.539e-12, rel=1e-3)
    assert sized.shunt_target == pytest.approx(6.150e-9, rel=1e-3)
    assert sized.shunt_inductor.inductance == pytest.approx(shunt, rel=0.01)


def test_losses_and_end_capacitance_move_the_output_match():
    ideal = output_match(match.DRAIN_ADMITTANCE, Inductor("choke", 6, 288.2, 10, 5, math.inf, 0),
                         q_shunt=math.inf, c_end=0)
    real = output_match()
    assert real.c_series < ideal.c_series
    assert real.shunt_target < ideal.shunt_target


def test_series_cmim_holds_the_series_capacitance():
    sized = output_match()
    assert sized.series_cmim.farads == pytest.approx(sized.c_series, rel=1e-3)


@pytest.mark.parametrize("keywords, message", [
    # lossless: 1/80 - 0.82 mS must stay under the 20 mS that 50 ohm can give, an edge at 48.03 ohm
    ({"r_drain": 47.5, "drain_admittance": HAND_DRAIN, "choke": Inductor("choke", 6, 288.2, 10, 5, math.inf, 0),
      "q_shunt": math.inf, "c_end": 0}, "no series C and shunt inductor"),
    ({"r_drain": 80, "drain_admittance": complex(12.6e-3, 7.2e-3)}, "no series C and shunt inductor"),
    ({"drain_admittance": "0.82m+7.2m"}, "drain admittance must be a finite complex"),
    ({"drain_admittance": complex(math.nan, 7.2e-3)}, "drain admittance must be a finite complex"),
    ({"drain_admittance": None}, "drain admittance must be a finite complex"),
    ({"choke": 10e-9}, "the choke must be an Inductor"),
    ({"r_load": -50}, "r_load must be a positive number"),
    ({"r_drain": 0}, "r_drain must be a positive number"),
    ({"frequency": math.inf}, "frequency must be a positive number"),
    ({"q_shunt": 0}, "q_shunt must be positive"),
    ({"c_end": -1e-15}, "c_end must be zero or positive"),
])
def test_output_match_refused(keywords, message):
    with pytest.raises(DesignError, match=message):
        output_match(**keywords)


def test_output_match_just_inside_the_drain_edge():
    sized = output_match(HAND_DRAIN, r_drain=48.5, choke=Inductor("choke", 6, 288.2, 10, 5, math.inf, 0),
                         q_shunt=math.inf, c_end=0)
    assert abs(sized.drain_impedance() / 48.5 - 1) < 0.01


def test_choke_either_side_of_the_edge():
    # Lossless, the drain and the series branch hold 7.2 + 9.858 mS, which a
    # 3.808 nH choke cancels alone. A 3.70 nH choke leaves no shunt inductor,
    # and a 5.00 nH choke leaves one of 16 nH.
    small = Inductor("choke", 4, 210.3, 10, 5, math.inf, 0)
    large = Inductor("choke", 4.5, 231.7, 10, 5, math.inf, 0)
    assert small.inductance == pytest.approx(3.70e-9, rel=1e-3)
    assert large.inductance == pytest.approx(5.00e-9, rel=1e-3)
    with pytest.raises(DesignError, match="no series C and shunt inductor"):
        output_match(HAND_DRAIN, choke=small, r_drain=80, q_shunt=math.inf, c_end=0)
    sized = output_match(HAND_DRAIN, choke=large, r_drain=80, q_shunt=math.inf, c_end=0)
    assert sized.shunt_target == pytest.approx(1 / (OMEGA * (17.058e-3 - 1 / (OMEGA * large.inductance))), rel=1e-3)


# input match

@pytest.mark.parametrize("pin_admittance", [match.PIN_ADMITTANCE, complex(0.5e-3, 10e-3)])
def test_input_match_gives_50_ohm_in_ngspice(pin_admittance, tmp_path):
    sized = input_match(pin_admittance)
    seen = ac_at(input_deck(sized, pin_admittance), "source", tmp_path)
    assert within(seen, 50), f"{abs(seen):.2f} ohm at {math.degrees(cmath.phase(seen)):.2f} deg"
    assert seen == pytest.approx(sized.source_impedance(), rel=1e-4)


def test_input_match_ideal_against_hand_calculation():
    # Z_pin = 1 / (0.9 + j14) mS = 4.573 - j71.13 ohm.
    # The branch to the pin must show 1/50 S of conductance:
    #   R / (R^2 + X'^2) = 1/50, so X' = -sqrt(R (50 - R)) = -14.41 ohm
    #   series inductor: omega L = X' - X_pin = 56.72 ohm, L = 3.685 nH
    # The branch's susceptance, -X' / (R^2 + X'^2) = 63.0 mS, goes to the shunt inductor:
    #   L = 1 / (omega 63.0 mS) = 1.031 nH
    pin = 1 / HAND_PIN
    resistance, reactance = pin.real, pin.imag
    branch = -math.sqrt(resistance * (50 - resistance))
    series = (branch - reactance) / OMEGA
    shunt = 1 / (OMEGA * -branch / (resistance ** 2 + branch ** 2))

    sized = input_match(HAND_PIN, q=math.inf, c_shunt=0, c_series=0)
    assert sized.series_target == pytest.approx(series, rel=1e-9)
    assert sized.shunt_target == pytest.approx(shunt, rel=1e-9)
    assert sized.series_target == pytest.approx(3.685e-9, rel=1e-3)
    assert sized.shunt_target == pytest.approx(1.031e-9, rel=1e-3)


@pytest.mark.parametrize("pin_admittance, message", [
    # Re(Z_pin) just over 50 ohm, and exactly 50 ohm
    (1 / complex(50.5, -71.0), "not under the source"),
    (complex(0.02, 0), "not under the source"),
    # inductive pin: omega L_series = X' - X_pin < 0
    (1 / complex(5, 80), "no pair of positive inductances"),
    # X' = -sqrt(5 * 45) = -15 ohm, so X_pin = -14 needs -1 ohm of series inductor
    (1 / complex(5, -14), "no pair of positive inductances"),
    ("0.9m+14m", "pin admittance must be a finite complex"),
    (complex(0.9e-3, math.inf), "pin admittance must be a finite complex"),
    (0j, "pin admittance is zero"),
])
def test_ideal_input_match_refused(pin_admittance, message):
    with pytest.raises(DesignError, match=message):
        input_match(pin_admittance, q=math.inf, c_shunt=0, c_series=0)


def test_ideal_input_match_just_inside_each_edge():
    near_source = input_match(1 / complex(49.5, -71.0), q=math.inf, c_shunt=0, c_series=0)
    assert abs(near_source.source_impedance() / 50 - 1) < 0.01
    near_zero = input_match(1 / complex(5, -17), q=math.inf, c_shunt=0, c_series=0)
    assert near_zero.series_target == pytest.approx(2 / OMEGA, rel=1e-6)


def test_input_match_takes_the_smaller_series_inductor_of_two():
    # 5 pF at the source node leaves room for both signs of X' (+-14.41 ohm):
    # series omega L = 56.72 ohm with 140 mS of shunt, or 85.54 ohm with 14 mS.
    pin = 1 / HAND_PIN
    resistance, reactance = pin.real, pin.imag
    branch = math.sqrt(resistance * (50 - resistance))
    node = OMEGA * 5e-12
    lower, upper = sorted(((-branch - reactance) / OMEGA, (branch - reactance) / OMEGA))
    assert node - branch / (resistance * 50) > 0

    sized = input_match(HAND_PIN, q=math.inf, c_shunt=5e-12, c_series=0)
    assert sized.series_target == pytest.approx(lower, rel=1e-9)
    assert sized.series_target < upper
    assert sized.shunt_target == pytest.approx(1 / (OMEGA * (node + branch / (resistance * 50))), rel=1e-9)


def test_lossy_shunt_makes_up_the_conductance_near_the_edge():
    # At Q = 15 the series inductor's own R lifts 49.5 ohm over 50 ohm, and
    # the shunt inductor's loss supplies the conductance that the branch lacks.
    sized = input_match(1 / complex(49.5, -71.0))
    assert abs(sized.source_impedance() / 50 - 1) < 0.01
    assert sized.series_inductor.series_r + 49.5 > 50


@pytest.mark.parametrize("keywords, message", [
    ({"r_source": 0}, "r_source must be a positive number"),
    ({"q": -15}, "q must be positive"),
    ({"c_shunt": math.nan}, "c_shunt must be zero or positive"),
    ({"c_series": -1e-15}, "c_series must be zero or positive"),
    ({"names": ("l in", "linseries")}, "not a SPICE name"),
])
def test_input_match_bad_arguments_refused(keywords, message):
    with pytest.raises(DesignError, match=message):
        input_match(**keywords)


def test_entry_point_prints_both_tables(capsys):
    assert match.main([]) == 0
    printed = capsys.readouterr().out
    assert printed.count(".. list-table::") == 2
    for name in ("``choke``", "``lshunt``", "``linshunt``", "``linseries``"):
        assert name in printed
    drain = float(re.search(r"impedance at the drain, fitted spirals\n     - ([0-9.]+) ohm", printed).group(1))
    source = float(re.search(r"impedance at the source, fitted spirals\n     - ([0-9.]+) ohm", printed).group(1))
    assert drain == pytest.approx(match.DRAIN_R, rel=0.01) and source == pytest.approx(50, rel=0.01)


def test_entry_point_prints_the_subcircuits(capsys):
    assert match.main(["--spice"]) == 0
    printed = capsys.readouterr().out
    assert re.findall(r"^\.subckt (\w+) a b sub$", printed, re.M) == ["choke", "lshunt", "linshunt", "linseries"]


def test_results_are_records():
    assert isinstance(output_match(), OutputMatch)
    assert isinstance(input_match(), InputMatch)


def test_match_default_is_the_tile_default():
    from ascstack.design.bias import Bias

    assert match.DRAIN_R == Bias(modes={"low": {4, 1}, "mid": {4, 2}, "full": {4, 2, 1}}).drain_load


def test_transfer_loss_of_an_ideal_match_is_zero():
    sized = input_match(HAND_PIN, q=math.inf, c_shunt=0, c_series=0)
    assert input_transfer_loss_db(HAND_PIN, sized.shunt_target, sized.series_target, q=math.inf,
                                  c_shunt=0, c_series=0) == pytest.approx(0, abs=1e-9)
    # a shunt inductor 20 % off leaves a mismatch that loses power
    assert input_transfer_loss_db(HAND_PIN, 1.2 * sized.shunt_target, sized.series_target, q=math.inf,
                                  c_shunt=0, c_series=0) > 0.05


def test_least_ideal_transfer_loss_finds_the_hand_calculated_pair():
    least, shunt, series = least_input_transfer_loss_db(HAND_PIN, q=math.inf, c_shunt=0, c_series=0)
    assert least == pytest.approx(0, abs=1e-6)
    assert shunt == pytest.approx(1.031e-9, rel=2e-3) and series == pytest.approx(3.685e-9, rel=2e-3)


@pytest.mark.parametrize("pin_admittance", [complex(0.893e-3, 13.983e-3), complex(1.08e-3, 18.08e-3),
                                            complex(0.649e-3, 13.99e-3)])
def test_solved_match_is_within_a_few_hundredths_of_a_db_of_the_least(pin_admittance):
    sized = input_match(pin_admittance)
    least, _, _ = least_input_transfer_loss_db(pin_admittance)
    assert least <= sized.transfer_loss_db() + 1e-9
    assert sized.transfer_loss_db() - least < 0.05
    # matched, so the transfer loss is the network loss
    assert sized.transfer_loss_db() == pytest.approx(sized.network_loss_db(), abs=0.01)


def test_a_higher_q_pin_loses_more_in_the_same_match():
    # the pin of a 10 kohm feed against the 1 kohm one: same susceptance, less conductance
    lower, _, _ = least_input_transfer_loss_db(complex(0.915e-3, 14e-3))
    higher, _, _ = least_input_transfer_loss_db(complex(0.649e-3, 14e-3))
    assert higher > lower + 0.5


@pytest.mark.parametrize("pin_admittance, keywords, message", [
    (complex(0, 14e-3), {}, "no conductance"),
    (complex(-0.1e-3, 14e-3), {}, "no conductance"),
    ("0.9+j14", {}, "finite complex admittance"),
    (complex(0.9e-3, 14e-3), {"q": 0}, "q"),
    (complex(0.9e-3, 14e-3), {"r_source": 0}, "r_source"),
])
def test_least_transfer_loss_refused(pin_admittance, keywords, message):
    with pytest.raises(DesignError, match=message):
        least_input_transfer_loss_db(pin_admittance, **keywords)


def test_entry_point_takes_a_pin_admittance(capsys):
    assert match.main(["--pin-admittance", "1.0798+j18.0779"]) == 0
    printed = capsys.readouterr().out
    assert "1.080 + j18.078 mS" in printed
    source = float(re.search(r"impedance at the source, fitted spirals\n     - ([0-9.]+) ohm", printed).group(1))
    assert source == pytest.approx(50, rel=0.01)
    assert "least transfer loss of any two Q-15 inductors" in printed


@pytest.mark.parametrize("text", ["1.08", "1.08+18j", "x+j1", ""])
def test_entry_point_refuses_a_garbled_pin_admittance(text, capsys):
    with pytest.raises(SystemExit) as stopped:
        match.main(["--pin-admittance", text])
    assert stopped.value.code == 2
    assert "is not G+jB in mS" in capsys.readouterr().err
