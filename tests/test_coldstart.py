import json
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "doc"))

import plot_coldstart  # noqa: E402
from model import cosim  # noqa: E402

NOMINAL = REPO / "tests" / "cases" / "logic" / "nominal.json"
HALF = 2e-9


def row(index, state, rst_n=1):
    return {"t": index * HALF, "rst_n": rst_n, "state": state, "ldo_en": 1, "band": 15, "icp": 24,
            "pre_en": 0, "cp_en": 0, "lock": 0, "vctrl": 0.325, "freq_hz": 0.0}


def synthetic():
    states = [0, 0, 0, None, None, 1, 1, 2, 3, 3, 4, 5, 6, 7, 8, 9, 10, 10, 11, 11, 11]
    return [row(index + 1, state, rst_n=int(index >= 2)) for index, state in enumerate(states)]


def test_spans_from_release():
    spans = plot_coldstart.spans(synthetic())
    assert [span[0] for span in spans] == ["POWER", "SEARCH", "TRIM", "RELEASE", "LOOP"]
    release = 3 * HALF
    starts = [8, 12, 17, 19]
    assert spans[0][1] == pytest.approx(0.0)
    for span, index in zip(spans[1:], starts):
        assert span[1] == pytest.approx(index * HALF - release)
    for span, following in zip(spans, spans[1:]):
        assert span[2] == following[1]
    assert spans[-1][2] == pytest.approx(21 * HALF - release)


def test_garbled_traces_fail():
    with pytest.raises(ValueError):
        plot_coldstart.spans([])
    trace = synthetic()
    del trace[5]["vctrl"]
    with pytest.raises(ValueError):
        plot_coldstart.spans(trace)
    trace = synthetic()
    trace[6]["t"], trace[7]["t"] = trace[7]["t"], trace[6]["t"]
    with pytest.raises(ValueError):
        plot_coldstart.spans(trace)
    trace = synthetic()
    trace[9]["state"] = 15
    with pytest.raises(ValueError):
        plot_coldstart.spans(trace)
    with pytest.raises(ValueError):
        plot_coldstart.spans([dict(entry, rst_n=0) for entry in synthetic()])
    with pytest.raises(ValueError):
        plot_coldstart.spans([dict(entry, state=None) for entry in synthetic()])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("coldstart")
    plain = cosim.cold_start(NOMINAL, 1, folder / "plain")
    traced = cosim.cold_start(NOMINAL, 1, folder / "traced", trace=folder / "trace.json")
    return plain, traced, json.loads((folder / "trace.json").read_text())


def test_trace_leaves_the_run_unchanged(runs):
    plain, traced, _ = runs
    assert plain["lock"]
    assert traced["history"] == plain["history"]
    for key in ("band", "icp", "lock_time_s"):
        assert traced[key] == plain[key]


def test_trace_edges_and_values(runs):
    _, traced, trace = runs
    params = json.loads(NOMINAL.read_text())
    period = 1 / params["f_ref_hz"]
    assert len(trace) == 2 * len(traced["history"])

    # rising edges carry the REF cycle's own record
    rising = [entry for entry in trace if round(entry["t"] / (period / 2)) % 2 == 0]
    assert [entry["t"] for entry in rising] == [record["t"] for record in traced["history"]]
    assert [entry["vctrl"] for entry in rising] == [record["vctrl"] for record in traced["history"]]
    assert [entry["lock"] for entry in rising] == [record["lock"] for record in traced["history"]]

    # pre_en and cp_en move on falling edges, band and icp on rising ones
    for before, after in zip(trace, trace[1:]):
        falling = round(after["t"] / (period / 2)) % 2 == 1
        if after["cp_en"] != before["cp_en"] or after["pre_en"] != before["pre_en"]:
            assert falling
        if after["band"] != before["band"] or after["icp"] != before["icp"]:
            assert not falling

    first_loop = next(index for index, entry in enumerate(trace) if entry["state"] == 11)
    assert trace[first_loop]["cp_en"] == 0 and trace[first_loop + 1]["cp_en"] == 1
    assert trace[-1]["freq_hz"] == pytest.approx(2 * 7 * params["f_ref_hz"], rel=1e-4)
    assert trace[0]["freq_hz"] == 0.0
    assert {entry["state"] for entry in trace} >= set(range(12))
