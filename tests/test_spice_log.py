from horlux import spice

ABORTED = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
 Reference value :  1.58400e-07doAnalyses: TRAN:  Timestep too small; time = 1.6e-07, timestep = 5e-23: trouble with node "vddd#branch"
tran simulation(s) aborted
"""


def test_aborted_transient_voids_the_run():
    found = spice.failures(ABORTED)
    assert len(found) == 2
    assert "Timestep too small" in found[0] and "aborted" in found[1]


def test_clean_log_passes():
    assert spice.failures("Note: no error\nNo. of Data Rows : 1548\nv = 1.0\n") == []


def test_error_line_voids_the_run():
    assert spice.failures("Error: no such vector inoise_spectrum\n") == ["Error: no such vector inoise_spectrum"]
