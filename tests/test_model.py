import dataclasses
import importlib.util
from pathlib import Path

import numpy as np
import pytest
import skrf

from iselna import model
from iselna.noise import fit_noise_parameters

ROOT = Path(__file__).resolve().parent.parent
OMEGA = 2 * np.pi * 24e9


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def devices(**changes):
    values = dict(ic=6e-3, ib=8e-6, temp=27.0, gm=0.158, tau=0.28e-12, cpi=103e-15, rb1=2.9,
                  cmu1=38e-15, rb2=2.3, c_mid=28e-15, c_out=57e-15, g_out=0.46e-3,
                  c_ce2=13e-15, c_cb=0.7e-15, c_ce=0.55e-15, c_base=6.9e-15, c_emitter=11e-15)
    values.update(changes)
    return model.Cascode(**values)


def bare(**changes):
    """A cascode with every parasitic gone."""
    values = dict(tau=0.0, rb1=1e-6, cmu1=0.0, rb2=1e-6, c_mid=0.0, c_out=0.0, g_out=0.0,
                  c_ce2=0.0, c_cb=0.0, c_ce=0.0, c_base=0.0, c_emitter=0.0)
    values.update(changes)
    return devices(**values)


# NODAL NETWORK

def test_hybrid_pi_matches_its_closed_form():
    gm, cpi, cmu, gpi = 0.1, 100e-15, 20e-15, 1e-4
    net = model.Nodal([24e9], ["b", "c"])
    net.admittance("b", model.GROUND, gpi + 1j * OMEGA * cpi)
    net.admittance("b", "c", 1j * OMEGA * cmu)
    net.transconductance("c", model.GROUND, "b", model.GROUND, gm)
    y, _ = net.reduce(["b", "c"])

    expected = [[gpi + 1j * OMEGA * (cpi + cmu), -1j * OMEGA * cmu],
                [gm - 1j * OMEGA * cmu, 1j * OMEGA * cmu]]
    assert np.allclose(y[0], expected, rtol=1e-12)


def test_internal_node_is_reduced_like_series_resistors():
    net = model.Nodal([1e9], ["a", "b", "mid"])
    net.admittance("a", "mid", 1 / 30)
    net.admittance("mid", "b", 1 / 70)
    y, _ = net.reduce(["a", "b"])
    assert np.allclose(y[0], np.array([[1, -1], [-1, 1]]) / 100)


def test_series_resistor_noise_factor_is_one_plus_r_over_rs():
    # a series resistor at 290 K from a 50 ohm source: F = 1 + R / Rs
    net = model.Nodal([24e9], ["in", "out"])
    net.admittance("in", "out", 1 / 25, temp_c=model.T0 - model.KELVIN)
    net.admittance("out", model.GROUND, 1e-9)
    y, correlation = net.reduce(["in", "out"])
    assert model.noise_factor(y, correlation, 1 / 50)[0] == pytest.approx(1.5, rel=1e-6)


def test_noise_parameters_agree_with_a_fit_of_noise_factors():
    y, correlation = devices().grounded_emitter([24e9])
    found = model.noise_parameters(y, correlation)
    sources = np.array([0.02, 0.01 + 0.01j, 0.03 - 0.02j, 0.015 + 0.03j, 0.05])
    factors = [model.noise_factor(y, correlation, ys)[0] for ys in sources]
    fitted = fit_noise_parameters(sources, factors)
    assert found["f_min"][0] == pytest.approx(fitted["f_min"], rel=1e-9)
    assert found["rn"][0] == pytest.approx(fitted["rn"], rel=1e-9)
    assert found["y_opt"][0] == pytest.approx(fitted["y_opt"], rel=1e-9)


# CASCODE

def test_bare_cascode_gain_by_hand():
    # Q1 drives Q2's emitter, which passes gm / (gm + gpi) of the current at low frequency.
    device = bare(gm=0.1, ib=10e-6)
    y, _ = device.grounded_emitter([1e6])
    gpi = device.ib / model.thermal_voltage(device.temp)
    ypi = gpi + 2j * np.pi * 1e6 * device.cpi
    assert y[0, 1, 0] == pytest.approx(0.1 * 0.1 / (0.1 + ypi), rel=1e-5)
    assert y[0, 0, 0].real == pytest.approx(gpi, rel=1e-5)

    # between 50 ohm ports: S21 = -2 Y21 Z0 / (1 + Y11 Z0), inverting; with rpi = 2.59 kohm
    # that is 2 x 0.0996 x 50 / 1.019 = 9.77, or 19.80 dB
    s = skrf.network.y2s(y, z0=50)
    expected = -2 * y[0, 1, 0] * 50 / (1 + y[0, 0, 0] * 50)
    assert s[0, 1, 0] == pytest.approx(expected, rel=1e-6)
    assert s[0, 1, 0].real < 0
    assert 20 * np.log10(abs(s[0, 1, 0])) == pytest.approx(19.80, abs=0.01)


def test_cpi_sets_the_current_gain_corner():
    # |h21| of the bare Q1 falls to 1 at gm / (2 pi Cpi)
    device = bare(gm=0.1, cpi=0.1 / (2 * np.pi * 200e9), ib=1e-9)
    y, _ = device.grounded_emitter([200e9])
    alpha = abs(y[0, 1, 0] / y[0, 0, 0])
    # Q2 loses a further 1 / |1 + j| at the same frequency
    assert alpha == pytest.approx(1 / np.sqrt(2), rel=1e-3)


def test_fit_recovers_a_synthetic_cascode():
    frequency = np.linspace(18e9, 30e9, 25)
    truth = devices()
    y, _ = truth.y(frequency)
    start = devices(gm=0.12, cpi=80e-15, rb1=4.0, cmu1=30e-15, rb2=3.0, c_out=50e-15)
    fitted, misfit = model.fit_cascode(frequency, y, truth.ic, truth.ib, truth.temp, start)
    assert misfit < 1e-6
    for name in ("gm", "cpi", "rb1", "cmu1", "c_out", "g_out", "c_cb"):
        assert getattr(fitted, name) == pytest.approx(getattr(truth, name), rel=1e-3), name


def test_fit_refuses_garbled_input():
    frequency = np.linspace(18e9, 30e9, 7)
    y, _ = devices().y(frequency)
    with pytest.raises(model.ModelError):
        model.fit_cascode(frequency, y[:, :2, :2], 6e-3, 8e-6, 27)
    broken = y.copy()
    broken[3, 1, 1] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_cascode(frequency, broken, 6e-3, 8e-6, 27)
    with pytest.raises(model.ModelError):
        model.fit_cascode(frequency, y, -6e-3, 8e-6, 27)


def test_noise_fit_recovers_its_scales():
    frequency = np.linspace(18e9, 30e9, 4)
    truth = devices(noise_rb=1.6, noise_ic=0.8)
    found = model.noise_parameters(*truth.grounded_emitter(frequency))
    measured = [{"f_min": found["f_min"][k], "rn": found["rn"][k], "y_opt": found["y_opt"][k]}
                for k in range(frequency.size)]
    fitted, misfit = model.fit_noise(devices(), frequency, measured)
    assert misfit < 1e-6
    assert fitted.noise_rb == pytest.approx(1.6, rel=1e-4)
    assert fitted.noise_ic == pytest.approx(0.8, rel=1e-4)


def test_noise_fit_leaves_a_noisy_load_at_the_collector_to_the_load():
    # 300 ohm and 100 fF at c, as the macro's xrc and C1 are in its noise run
    frequency = np.linspace(18e9, 30e9, 4)
    load = 1 / 300 + 1 / (0.055 + 1 / (2j * np.pi * frequency * 100e-15))
    truth = devices(noise_rb=1.6, noise_ic=0.8)
    found = model.noise_parameters(*truth.grounded_emitter(frequency, load))
    measured = [{"f_min": found["f_min"][k], "rn": found["rn"][k], "y_opt": found["y_opt"][k]}
                for k in range(frequency.size)]
    fitted, misfit = model.fit_noise(devices(), frequency, measured, load=load)
    assert misfit < 1e-6
    assert fitted.noise_rb == pytest.approx(1.6, rel=1e-4)
    assert fitted.noise_ic == pytest.approx(0.8, rel=1e-4)
    # without the load the resistor's noise lands on the devices
    unloaded, _ = model.fit_noise(devices(), frequency, measured)
    assert unloaded.noise_ic > 1.03 * 0.8


def test_noise_fit_refuses_missing_or_bad_parameters():
    frequency = [20e9, 24e9]
    good = {"f_min": 1.25, "rn": 11.0, "y_opt": 0.01 - 0.01j}
    with pytest.raises(model.ModelError):
        model.fit_noise(devices(), frequency, [good, {"f_min": 1.25, "rn": 11.0}])
    with pytest.raises(model.ModelError):
        model.fit_noise(devices(), frequency, [good, dict(good, f_min=0.9)])
    with pytest.raises(model.ModelError):
        model.fit_noise(devices(), frequency, [good])


def test_feed_fit_of_r_parallel_c():
    frequency = np.linspace(18e9, 30e9, 5)
    y = 1 / 2000 + 2j * np.pi * frequency * 2.3e-15
    conductance, capacitance = model.fit_feed(frequency, y)
    assert conductance == pytest.approx(5e-4)
    assert capacitance == pytest.approx(2.3e-15)
    with pytest.raises(model.ModelError):
        model.fit_feed(frequency, -y)
    with pytest.raises(model.ModelError):
        model.fit_feed(frequency, y[:3])


# BIAS DEPENDENCE

def fitted_set():
    by_current = [devices(ic=ic, ib=8e-6 * ic / 6e-3, gm=gm, cpi=cpi)
                  for ic, gm, cpi in ((3.6e-3, 0.11, 95e-15), (6e-3, 0.158, 103e-15),
                                      (8.4e-3, 0.19, 110e-15))]
    by_supply = [(1.35, devices(cmu1=40e-15)), (1.5, by_current[1]), (1.65, devices(cmu1=36e-15))]
    return model.Fitted(temp=27.0, vdd=1.5, by_current=by_current, by_supply=by_supply)


def test_fitted_devices_at_their_own_bias():
    fitted = fitted_set()
    assert fitted.device(3.6e-3).gm == pytest.approx(0.11)
    assert fitted.device(8.4e-3).cpi == pytest.approx(110e-15)
    assert fitted.device(6e-3, vdd=1.35).cmu1 == pytest.approx(40e-15)
    assert fitted.device(6e-3, vdd=1.65).cmu1 == pytest.approx(36e-15)


def test_gm_follows_absolute_temperature():
    fitted = fitted_set()
    hot = fitted.device(6e-3, temp=2 * (27 + model.KELVIN) - model.KELVIN)
    assert hot.gm == pytest.approx(0.158 / 2)


def test_span_is_the_least_and_greatest_fitted_current_in_either_order():
    fitted = fitted_set()
    assert fitted.span == pytest.approx((3.6e-3, 8.4e-3))
    backwards = dataclasses.replace(fitted, by_current=fitted.by_current[::-1])
    assert backwards.span == pytest.approx((3.6e-3, 8.4e-3))
    with pytest.raises(model.ModelError):
        dataclasses.replace(fitted, by_current=[]).span


def test_device_inside_the_span_passes_and_outside_fails_at_both_ends():
    fitted = fitted_set()
    for ic in (3.6e-3, 6e-3, 8.4e-3, 3.6e-3 * 0.9995, 8.4e-3 * 1.0005):
        assert fitted.covers(ic)
        fitted.device(ic)
    for ic in (3.5e-3, 3.6e-3 * 0.998, 8.4e-3 * 1.002, 8.5e-3, float("nan")):
        assert not fitted.covers(ic)
        with pytest.raises(model.ModelError, match="outside the fitted span of 3.600 to 8.400"):
            fitted.device(ic)


def test_parameters_survive_json_and_garbled_json_fails():
    fitted = fitted_set()
    again = model.Fitted.from_json(fitted.to_json())
    assert again.device(7e-3, 60, 1.4) == fitted.device(7e-3, 60, 1.4)
    broken = fitted.to_json()
    del broken["by_current"][0]["gm"]
    with pytest.raises(model.ModelError):
        model.Fitted.from_json(broken)


# AMPLIFIER

def passives(**changes):
    values = dict(cin=2.1e-12, cin_r=0.055, c_bias=5e-15, g_feed=5e-4, c_feed=2.3e-15,
                  lb=305e-12, c_base=5e-15, le=49e-12, lc=260e-12, c_collector=6e-15, r_damping=450.0,
                  r_base_strap=1.4, l_base_strap=27e-12, r_emitter_strap=0.4,
                  l_emitter_strap=6.7e-12, r_return=0.7, l_return=5e-12,
                  c1=158e-15, c1_r=0.055, c2=161e-15, c2_r=0.055, r2=5.0, r_shunt=1054.0,
                  c_out=5e-15)
    values.update(changes)
    return model.Passives(**values)


def test_inductors_have_q_of_fifteen_at_24_ghz():
    admittance = passives().inductor(OMEGA, 305e-12)
    impedance = 1 / admittance
    assert impedance.imag / impedance.real == pytest.approx(15)


def test_amplifier_is_passive_without_gm_and_its_noise_is_its_loss():
    network, nf_db = model.amplifier([24e9], devices(gm=1e-12, ib=1e-15, ic=1e-12), passives(),
                                     temp=model.T0 - model.KELVIN)
    s21 = abs(network.s[0, 1, 0])
    assert s21 < 0.1
    # a passive network at 290 K has F = 1 / available gain, which is above 1 / |S21|^2 here
    assert nf_db[0] > 10


def test_ten_times_le_moves_s21_and_s11():
    frequency = [24e9]
    good, _ = model.amplifier(frequency, devices(), passives())
    bad, _ = model.amplifier(frequency, devices(), passives(le=490e-12))
    assert abs(bad.s[0, 1, 0]) < 0.5 * abs(good.s[0, 1, 0])
    assert abs(bad.s[0, 0, 0]) > abs(good.s[0, 0, 0])


def test_block_on_a_lifted_reference_is_in_series_with_it():
    # A one-port of 10 mS referred to a node that has 30 mS to ground reads 7.5 mS, the
    # two in series; referred to ground it reads its own 10 mS.
    net = model.Nodal([24e9], ["a", "r"])
    net.block(["a"], np.array([[[10e-3]]]), reference="r")
    net.admittance("r", model.GROUND, 30e-3)
    y, _ = net.reduce(["a"])
    assert y[0, 0, 0] == pytest.approx(7.5e-3)
    grounded = model.Nodal([24e9], ["a"])
    grounded.block(["a"], np.array([[[10e-3]]]))
    assert grounded.reduce(["a"])[0][0, 0, 0] == pytest.approx(10e-3)


def test_base_strap_adds_to_the_base_inductor():
    # 27 pH of strap in series with Lb equals Lb made 27 pH larger with the strap's R kept.
    with_strap = passives().inductor(OMEGA, 305e-12, 1.4, 27e-12)
    loss = OMEGA * 305e-12 / 15
    assert 1 / with_strap == pytest.approx(loss + 1.4 + 1j * OMEGA * 332e-12)


def test_damping_resistor_loads_the_tank():
    frequency = [24e9]
    light, _ = model.amplifier(frequency, devices(), passives(r_damping=1e9))
    heavy, _ = model.amplifier(frequency, devices(), passives(r_damping=100.0))
    assert abs(heavy.s[0, 1, 0]) < 0.7 * abs(light.s[0, 1, 0])


# BENCH HELPERS

def test_spice_numbers():
    module = bench()
    read = module.spice_number
    assert read("305p") == pytest.approx(305e-12)
    assert read("3.066") == pytest.approx(3.066)
    assert read("1.2meg") == pytest.approx(1.2e6)
    assert read("2k") == pytest.approx(2e3)
    for garbled in ("abc", ".", "1.2.3p"):
        with pytest.raises(module.ModelBenchError):
            read(garbled)


def test_subcircuit_elements_and_a_missing_block():
    module = bench()
    netlist = (".subckt iselna_inductors bias b e ground c vcc\n* comment\nle e ne 62p\n"
               "+ ; continued\nre ne ground 0.623\n.ends iselna_inductors\n")
    elements = module.subcircuit_elements(netlist, "iselna_inductors")
    assert elements["le"][3] == "62p"
    assert elements["re"][:4] == ["re", "ne", "ground", "0.623"]
    with pytest.raises(module.ModelBenchError):
        module.subcircuit_elements(netlist, "iselna_load")


def macro_values():
    return {"r_damping": 311.0, "c1": 100e-15, "c1_r": 0.055}


def test_collector_shunt_taken_out_of_the_macro_leaves_the_devices():
    module = bench()
    frequency = np.linspace(18e9, 30e9, 5)
    omega = 2 * np.pi * frequency
    device_y, _ = devices().y(frequency)

    # the macro: the devices with xrc to vcc and C1 to rf_out, both at AC ground
    net = model.Nodal(frequency, ["b", "e", "c"])
    net.block(["b", "e", "c"], device_y)
    net.admittance("c", model.GROUND, 1 / 311.0)
    net.admittance("c", model.GROUND, 1 / (0.055 + 1 / (1j * omega * 100e-15)))
    macro_y, _ = net.reduce(["b", "e", "c"])

    shunt = module.collector_shunt(frequency, macro_values())
    recovered = module.without_shunt(macro_y, shunt, 2)
    assert np.allclose(recovered, device_y, rtol=1e-12, atol=1e-15)
    assert not np.allclose(macro_y, device_y)


def test_wiring_at_rf_out_is_what_the_load_leaves():
    module = bench()
    frequency = np.linspace(18e9, 30e9, 7)
    omega = 2 * np.pi * frequency
    values = dict(macro_values(), c2=19e-15, c2_r=0.055, r2=2.6, r_shunt=510.0)
    measured = (1 / (0.055 + 1 / (1j * omega * 100e-15)) + 1 / (2.655 + 1 / (1j * omega * 19e-15))
                + 1 / 510.0 + 1j * omega * 5e-15)
    wiring = measured - module.output_shunt(frequency, values)
    assert module.shunt_capacitance(frequency, wiring) == pytest.approx(5e-15, rel=1e-9)
    with pytest.raises(module.ModelBenchError):
        module.shunt_capacitance(frequency, -wiring)


CORE_BLOCKS = "".join(f".subckt {name} a b\n.ends {name}\n" for name in
                      ("iselna_match", "iselna_cascode", "iselna_load", "iselna_mirror",
                       "iselna_ptat"))


def test_netlist_of_the_blocks_gets_the_core_schematic():
    module = bench()
    core = module.core_definition(".subckt iselna_esd rf_in vcc vss\n.ends\n" + CORE_BLOCKS)
    assert core.lower().startswith(".subckt iselna_core rf_in rf_out bias b e c vcc vss vss_load")
    assert core.rstrip().lower().endswith(".ends iselna_core")
    top = module.top_subcircuit(CORE_BLOCKS).lower()
    assert ".subckt iselna rf_in" in top and top.count(".subckt iselna_core") == 1


def test_netlist_of_the_macro_gets_no_second_core():
    module = bench()
    macro = (CORE_BLOCKS + "* iselna_core, extracted\n.SUBCKT iselna_core rf_in rf_out bias b e\n"
             "+ c vcc vss vss_load\nX0 c vcas mid vss npn13g2 nx=5\n.ends iselna_core\n")
    assert module.core_definition(macro) == ""
    assert module.core_definition(macro.replace(CORE_BLOCKS, "")) == ""
    top = module.top_subcircuit(macro).lower()
    assert ".subckt iselna rf_in" in top and ".subckt iselna_core" not in top


def test_garbled_netlist_states_fail():
    module = bench()
    missing = CORE_BLOCKS.replace(".subckt iselna_load a b\n.ends iselna_load\n", "")
    swapped = ".subckt iselna_core rf_in rf_out bias b c e vcc vss vss_load\n.ends\n"
    for netlist, message in (("", "neither"), (missing, "iselna_load"), (swapped, "pins")):
        with pytest.raises(module.ModelBenchError, match=message):
            module.core_definition(netlist)


def test_model_errors_are_absolute_differences_in_both_orders():
    module = bench()
    figures = {"s21_model_db": 16.0, "s21_transistor_db": 15.5, "s11_model_db": -12.0,
               "s11_transistor_db": -13.0, "nf_model_db": 1.7, "nf_transistor_db": 1.9}
    expected = {"s21_err_db": 0.5, "s11_err_db": 1.0, "nf_err_db": 0.2}
    assert module.model_errors(figures) == pytest.approx(expected)
    swapped = {}
    for name in ("s21", "s11", "nf"):
        swapped[f"{name}_model_db"] = figures[f"{name}_transistor_db"]
        swapped[f"{name}_transistor_db"] = figures[f"{name}_model_db"]
    assert module.model_errors(swapped) == pytest.approx(expected)
    del figures["nf_transistor_db"]
    with pytest.raises(KeyError):
        module.model_errors(figures)


def test_echoed_line_must_be_there_once_and_whole():
    module = bench()
    assert module.echoed("x\nbias 1 2.5\n", "bias", 2) == [1.0, 2.5]
    for stdout in ("nothing\n", "bias 1\n", "bias 1 2\nbias 1 2\n"):
        with pytest.raises(module.ModelBenchError):
            module.echoed(stdout, "bias", 2)
