import pytest

from lirac.spice import SpiceError, parse_log

DELAY = "d0r                 =  2.811426e-11 targ=  6.361426e-11 trig=  3.550000e-11"
LEAKAGE = "il0 = 1.340968e-10"
MEASURE_ERROR = "Error: measure  bad  trig(TRIG) : out of interval"
MEASURE_FAILED = " meas tran bad trig v(in) val=5 rise=1 targ v(y) val=0.6 fall=1 failed!"


def log(*lines, done=True):
    return "\n".join(["Circuit: lirac transition", *lines] + (["lirac_done"] if done else [])) + "\n"


def test_good_log_gives_values():
    assert parse_log(log(DELAY, LEAKAGE)) == {"d0r": 2.811426e-11, "il0": 1.340968e-10}


@pytest.mark.parametrize("text", [
    log("d0r = 2.81.1e-11", LEAKAGE),
    log(DELAY.replace("2.811426e-11", "2.81.1e-11"), LEAKAGE),
    log(DELAY, MEASURE_ERROR, MEASURE_FAILED),
    log(DELAY, MEASURE_ERROR),
    log(DELAY, MEASURE_FAILED),
    log("d0r = nan", LEAKAGE),
    log("d0r = inf", LEAKAGE),
    log("d0r = -inf", LEAKAGE),
    log(DELAY, LEAKAGE, done=False),
], ids=["garbled", "garbled_with_targ", "failed_measure", "measure_error_line", "measure_failed_line",
        "nan", "inf", "minus_inf", "cut_off"])
def test_bad_log_is_refused(text):
    with pytest.raises(SpiceError):
        parse_log(text)


# Failed measures collected for the window check

def test_failed_measure_goes_to_the_missed_list():
    missed = []
    values = parse_log(log(DELAY, MEASURE_ERROR, MEASURE_FAILED, LEAKAGE), missed=missed)
    assert values == {"d0r": 2.811426e-11, "il0": 1.340968e-10}
    assert missed == ["bad"]


@pytest.mark.parametrize("text", [
    log(DELAY, "Error: no such vector v(out9)"),
    log(DELAY, "doAnalyses: TRAN:  Timestep too small; time = 2e-11, timestep = 1.22e-23"),
    log(DELAY, "tran simulation(s) aborted"),
    log("d0r = nan"),
    log(DELAY, MEASURE_ERROR, done=False),
], ids=["other_error", "timestep_too_small", "aborted", "nan", "cut_off"])
def test_other_failures_still_raise_with_a_missed_list(text):
    with pytest.raises(SpiceError):
        parse_log(text, missed=[])


def test_part_of_a_log_reads_without_its_end_mark():
    assert parse_log(log(DELAY, done=False), done=None) == {"d0r": 2.811426e-11}
    with pytest.raises(SpiceError, match="cannot read"):
        parse_log(log("d0r = 2.81.1e-11", done=False), done=None)
