import pytest

from gorcdc import MeasurementError
from gorcdc.vcd import VcdError, read_vcd

GOOD = """$date December 22, 2026 00:27:48 $end
$version ngspice 45 $end
$timescale 1 ps $end
$var wire 1 ! error_d $end
$var wire 1 " valid_d $end
$enddefinitions $end
$dumpvars
0!
x"
#1500000
1"
#2500000
0"
1!
"""


def write(tmp_path, text):
    path = tmp_path / "run.vcd"
    path.write_text(text)
    return path


def test_reads_changes_in_seconds(tmp_path):
    changes = read_vcd(write(tmp_path, GOOD))
    assert changes["valid_d"] == [(0.0, "x"), (pytest.approx(1.5e-6), "1"), (pytest.approx(2.5e-6), "0")]
    assert changes["error_d"] == [(0.0, "0"), (pytest.approx(2.5e-6), "1")]


def test_timescale_scales_the_stamps(tmp_path):
    changes = read_vcd(write(tmp_path, GOOD.replace("1 ps", "10 ns")))
    assert changes["valid_d"][1][0] == pytest.approx(1.5e-2)


@pytest.mark.parametrize("text, message", [
    (GOOD[:-1], "truncated"),
    (GOOD.replace("#2500000", "#1000000"), "time goes back"),
    (GOOD.replace("1!\n", "1?\n"), "unparsed line"),
    (GOOD.replace("$enddefinitions $end\n", ""), "unparsed header line"),
    (GOOD.split("$enddefinitions")[0], "no \\$enddefinitions"),
    (GOOD.replace("$timescale 1 ps $end\n", ""), "without a timescale"),
    (GOOD.replace("wire 1 !", "wire 4 !"), "only scalars"),
    (GOOD.replace("#1500000", "#15e5"), "bad time stamp"),
])
def test_rejects_bad_dumps(tmp_path, text, message):
    with pytest.raises(VcdError, match=message):
        read_vcd(write(tmp_path, text))


def test_missing_file(tmp_path):
    with pytest.raises(VcdError, match="no such file"):
        read_vcd(tmp_path / "none.vcd")


def test_error_is_a_measurement_error():
    assert issubclass(VcdError, MeasurementError)
