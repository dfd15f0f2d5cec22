import numpy as np
import pytest

from measure import MeasureError, RawError, raw


def test_binary_ac(tank_run):
    plot = raw.read_one(tank_run / "rlc_tank.raw")
    assert plot.name == "AC Analysis"
    assert plot.variables == ["frequency", "v(tank_q8)", "v(tank_q20)"]
    assert plot.data["v(tank_q8)"].dtype == np.complex128
    assert plot.scale.dtype == np.float64
    assert len(plot.scale) == 1401
    assert plot.scale[0] == pytest.approx(1.8e9)
    assert plot.scale[-1] == pytest.approx(3.2e9)


@pytest.mark.parametrize("stem", ["rlc_tank", "rlc_tank_tran"])
def test_ascii_matches_binary(tank_run, stem):
    binary = raw.read_one(tank_run / f"{stem}.raw")
    ascii = raw.read_one(tank_run / f"{stem}_ascii.raw")
    assert ascii.name == binary.name
    assert ascii.variables == binary.variables
    for name in binary.variables:
        assert ascii.data[name].dtype == binary.data[name].dtype
        np.testing.assert_allclose(ascii.data[name], binary.data[name], rtol=1e-12, atol=1e-300)


def test_binary_real(tank_run):
    plot = raw.read_one(tank_run / "rlc_tank_tran.raw")
    assert plot.name == "Transient Analysis"
    assert plot.data["v(tank_q20)"].dtype == np.float64
    assert plot.scale[-1] == pytest.approx(8e-9)
    assert np.all(np.diff(plot.scale) >= 0)


def test_get_by_node_or_vector(tank_run):
    plot = raw.read_one(tank_run / "rlc_tank.raw")
    assert plot.get("tank_q8") is plot.get("v(tank_q8)")
    assert plot.get("V(TANK_Q20)") is plot.data["v(tank_q20)"]
    with pytest.raises(RawError, match="rlc_tank.raw.*out_p"):
        plot.get("out_p")


def test_several_plots(tank_run, tmp_path):
    content = (tank_run / "rlc_tank.raw").read_bytes()
    tran = (tank_run / "rlc_tank_tran.raw").read_bytes()
    path = tmp_path / "two.raw"
    path.write_bytes(content + tran)
    plots = raw.read(path)
    assert [plot.name for plot in plots] == ["AC Analysis", "Transient Analysis"]
    assert len(plots[1].scale) == len(raw.read_one(tank_run / "rlc_tank_tran.raw").scale)
    with pytest.raises(RawError, match="two.raw.*found 2"):
        raw.read_one(path)


def test_raw_error_is_measure_error():
    assert issubclass(RawError, MeasureError)


def _cut_binary(content):
    return content[: len(content) - 1000]


def _cut_last_ascii_record(content):
    return content[: content.rstrip().rfind(b"\n") + 1]


def _garble_header(content):
    rng = np.random.default_rng(7)
    start = content.index(b"Variables:")
    return content[:start] + rng.integers(0, 256, 40, dtype=np.uint8).tobytes() + content[start + 40:]


def _nan_in_binary(content):
    start = content.index(b"Binary:\n") + len(b"Binary:\n")
    point = start + 100 * 3 * 16 + 16
    return content[:point] + np.array([np.nan]).astype("<f8").tobytes() + content[point + 8:]


FAULTS = [
    ("rlc_tank.raw", lambda c: b"", "empty"),
    ("rlc_tank.raw", lambda c: c[:150], "ends inside the header"),
    ("rlc_tank.raw", lambda c: c.replace(b"No. Points: 1401", b"No. Points: 0"), "holds no data"),
    ("rlc_tank.raw", _cut_binary, "truncated"),
    ("rlc_tank.raw", lambda c: c.replace(b"No. Points: 1401", b"No. Points: many"), "not an integer"),
    ("rlc_tank.raw", lambda c: c.replace(b"No. Points: 1401", b"No. Points: 1400"), "not another plot"),
    ("rlc_tank.raw", lambda c: c.replace(b"Flags: complex", b"Flags: compressed"), "unknown flags"),
    ("rlc_tank.raw", lambda c: c.replace(b"Plotname:", b"Plotnam3"), "bad header line"),
    ("rlc_tank.raw", _garble_header, "header of plot 1 is not text"),
    ("rlc_tank.raw", _nan_in_binary, "non-finite.*point 100"),
    ("rlc_tank_ascii.raw", _cut_last_ascii_record, "1400 of the 1401 points.*cut off"),
    ("rlc_tank_ascii.raw", lambda c: c.replace(b"No. Points: 1401", b"No. Points: 1402"), "truncated"),
    ("rlc_tank_ascii.raw", lambda c: c.replace(b"\t1.807000000000000e+09", b"\tabc"), "non-numeric value 'abc,"),
    ("rlc_tank_ascii.raw", lambda c: c.replace(b"\t1.800000000000000e+09", b"\tnan", 1), "non-finite"),
]


@pytest.mark.parametrize("source, damage, message", FAULTS)
def test_faults_name_the_file(tank_run, tmp_path, source, damage, message):
    path = tmp_path / "damaged.raw"
    path.write_bytes(damage((tank_run / source).read_bytes()))
    with pytest.raises(RawError, match=f"damaged.raw.*{message}"):
        raw.read(path)


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="absent.raw.*cannot be read"):
        raw.read(tmp_path / "absent.raw")
