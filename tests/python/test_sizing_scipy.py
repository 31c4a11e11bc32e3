import math

import numpy as np
import pytest
from scipy import signal

import prediction
import sizing_record
from conftest import ROOT

RECORD = ROOT / "sizing/fc1k_q4_1u.tcl"
PREDICTIONS = ROOT / "sizing/fc1k_q4_1u.predict.tsv"


# The record's numbers from the build tree's copy of the committed record
def read_record(path):
    found = sizing_record.read()
    assert ROOT / found["source"] == path
    return {key: value for key, value in found["record"].items() if isinstance(value, (int, float))}


# Each section is a lossy integrator 1/(A_lossy + tau s) and a lossless one 1/(A_lossless + tau s)
# in a loop, so H = (A_lossless + tau s) / ((A_lossy + tau s)(A_lossless + tau s) + 1).
# A = Ia/Ib - 1, and the loop phase takes phi off the lossy integrator's damping. The integrating
# capacitance is the capacitor and the wiring across it.
def channel(record, tau_factor=1.0, swap_section_1=False):
    tau = record["n"] * record["vt"] * (record["c"] + record["plate_f"]) / record["ib"] * tau_factor
    numerator, denominator = np.array([1.0]), np.array([1.0])
    for index in (1, 2):
        lossy, lossless = record[f"iq{index}"], record["ilossless"]
        if swap_section_1 and index == 1:
            lossy, lossless = lossless, lossy
        a_lossy = lossy / record["ib"] - 1.0 - record["phi"]
        a_lossless = lossless / record["ib"] - 1.0
        section_numerator = np.array([tau, a_lossless])
        section_denominator = np.polyadd(np.polymul([tau, a_lossy], [tau, a_lossless]), [1.0])
        numerator = np.polymul(numerator, section_numerator)
        denominator = np.polymul(denominator, section_denominator)
    return numerator * record["ratio"], denominator


def centre_and_q(numerator, denominator, fc_guess):
    omega = 2 * math.pi * fc_guess * np.logspace(-2, 2, 200001)
    _, response = signal.freqs(numerator, denominator, worN=omega)
    magnitude = np.abs(response)
    peak = int(np.argmax(magnitude))
    half = magnitude[peak] / math.sqrt(2)
    below = np.nonzero(magnitude[:peak] < half)[0][-1]
    above = peak + np.nonzero(magnitude[peak:] < half)[0][0]

    def crossing(k):
        fraction = (half - magnitude[k]) / (magnitude[k + 1] - magnitude[k])
        return omega[k] + fraction * (omega[k + 1] - omega[k])

    low, high = crossing(below), crossing(above - 1)
    return omega[peak] / (2 * math.pi), omega[peak] / (high - low), 20 * math.log10(magnitude[peak])


def predicted_tt():
    rows = prediction.read_table(PREDICTIONS)
    return prediction.lookup(rows, "tt", 27, 3.3, "typ", "typ")


def agrees(found, row):
    fc, q, _ = found
    return abs(fc / row["fc_hz"] - 1) <= 0.005 and abs(q / row["q"] - 1) <= 0.005


def test_scipy_agrees_with_the_prediction_at_tt():
    record = read_record(RECORD)
    found = centre_and_q(*channel(record), record["fc"])
    row = predicted_tt()
    assert agrees(found, row), (found, row)
    assert found[2] == pytest.approx(row["gain_db"], abs=0.05)


def test_a_lost_two_pi_fails():
    record = read_record(RECORD)
    found = centre_and_q(*channel(record, tau_factor=2 * math.pi), record["fc"])
    assert not agrees(found, predicted_tt())


# Both sections sit at one fc, so exchanging whole sections leaves the product as it was;
# the swap that can go wrong is a section's lossy and lossless currents.
def test_a_swapped_section_fails():
    record = read_record(RECORD)
    found = centre_and_q(*channel(record, swap_section_1=True), record["fc"])
    assert not agrees(found, predicted_tt())


def test_record_copy_holds_every_line():
    text = RECORD.read_text().splitlines()
    assert text[0] == "# written by bin/weakloop size fc=1k q=4 budget=1u -list slow_cold,fast_wcs,fast_hot_bcs,fast_hot_3v0"
    settings = {line.split()[1] for line in text if line.startswith("set ")}
    assert settings == set(sizing_record.read()["record"])
