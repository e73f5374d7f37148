"""The testmode runner's log check (vescel.testmode.failures): a run whose counter co-simulation
reported that SPICE time went back behind Icarus (or that its input queue overflowed) is a failure,
never a figure; a clean run is not.
The failing lines are those of the mismatch record's tt sample 18, state N0 (10 ps cosim delay).
"""

from vescel.testmode import failures

CLEAN = """No. of Data Rows : 28179
n                   =  3.330000e+02
f_osc_mhz_n0 = 333
Note: Simulation executed from .control section
"""

REVERSAL = """Error: time reversal (1.285039e-06->1.285031584e-06) in Icarus Shim VPI!
"""

# d_cosim's own message alone: a reversal by less than one Icarus tick prints no shim error
BEHIND = """Instance: a.xcnt.acnt   Message: XSPICE time is behind vtime:
XSPICE 1.285031583663956e-06
Cosim  1.285039834320559e-06
"""


def test_clean_run_passes():
    assert failures("testmode_n0", 0, CLEAN) == []


def test_shim_time_reversal_fails():
    assert len(failures("testmode_n0", 0, REVERSAL + CLEAN)) == 1


def test_cosim_behind_vtime_fails():
    bad = failures("testmode_n0", 0, BEHIND + CLEAN)
    assert len(bad) == 1 and "behind vtime" in bad[0]


def test_nonzero_exit_fails():
    assert failures("testmode_n0", 1, CLEAN) == ["testmode_n0: ngspice exited with 1"]


# d_cosim's input queue full: inputs lost, the count not trusted
OVERFLOW = """Instance: a.xcnt.acnt   Message: Error: Event queue overflow at 1.285040e-06.
"""


def test_cosim_queue_overflow_fails():
    assert len(failures("testmode_n2", 0, OVERFLOW + CLEAN)) == 1
