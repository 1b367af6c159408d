from benches.fixture import faults

RECOVERED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""


def test_clean_log_has_no_faults():
    assert faults("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n") == []


def test_true_gmin_recovery_is_no_fault():
    assert faults(RECOVERED) == []


def test_recovery_that_does_not_complete_is_a_fault():
    log = "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
    assert faults(log) == ["Warning: Dynamic gmin stepping failed"]


def test_failed_true_gmin_is_a_fault_even_when_source_stepping_completes():
    log = ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
           "Warning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n")
    assert faults(log) == ["Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed"]


def test_errors_and_singular_matrices_are_faults():
    log = RECOVERED + "Error: no such vector v(x)\nWarning: singular matrix: check node xdut.load\n"
    assert faults(log) == ["Error: no such vector v(x)", "Warning: singular matrix: check node xdut.load"]
