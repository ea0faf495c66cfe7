import math
import pathlib
import re

import numpy as np
import pytest

from alrun.measure import fft
from alrun.sar.loop import SplitArray
from alrun.sar.search import SAR10_JUMPS, search
from tests import enob_model

RECORDS = sorted((pathlib.Path(__file__).parent / "cases").glob("fft_*_record.csv"))
AGREEMENT_DB = 0.05


def test_records_are_at_hand():
    assert RECORDS, "no fft record in tests/cases"


@pytest.mark.parametrize("path", RECORDS, ids=[path.stem for path in RECORDS])
def test_model_agrees_with_the_printed_figures(path):
    record = enob_model.read_record(path)
    found = enob_model.model_sndr(record)
    for name in ("sndr_db", "sndr_noiseless_db", "sndr_plain_db"):
        assert found[name] == pytest.approx(record["figures"][name], abs=AGREEMENT_DB), name
    assert found["enob"] == pytest.approx(record["figures"]["enob"], abs=AGREEMENT_DB / 6.02)


@pytest.mark.parametrize("path", RECORDS, ids=[path.stem for path in RECORDS])
def test_model_agrees_with_the_product_code_on_the_same_codes(path):
    record = enob_model.read_record(path)
    plan = search(10, SAR10_JUMPS)
    array = SplitArray.from_weights(plan, record["weights"])
    product = fft.figures(record["codes"], array, record["cycles"], record["noise_lsb2"])
    found = enob_model.model_sndr(record)
    assert product.sndr_db == pytest.approx(found["sndr_db"], abs=AGREEMENT_DB)
    assert product.enob == pytest.approx(found["enob"], abs=AGREEMENT_DB / 6.02)


def test_model_reads_the_ideal_quantizer_from_theory():
    groups = {"AU": 1.0, "SU": 1.0, **{f"A{k}": float(enob_model.JUMPS[k - 1]) for k in range(2, enob_model.STEPS + 1)}, **{f"S{k}": float(enob_model.JUMPS[k - 1]) for k in range(2, enob_model.STEPS + 1)}}
    amplitude = 512 * 10 ** (-1 / 20)
    record = {"align": (512.3, amplitude, 0.4), "cycles": 11, "weights": groups, "noise_lsb2": 0.0}
    record["codes"] = list(enob_model.convert(groups, enob_model.sine(24, 11, 512.3, amplitude, 0.4)))
    # 6.02 N + 1.76 dB less the 1 dB back-off
    assert enob_model.model_sndr(record)["sndr_db"] == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.1)


def test_model_imports_nothing_of_the_project():
    text = pathlib.Path(enob_model.__file__).read_text()
    assert not re.search(r"^\s*(from|import) alrun", text, re.M)
