import shutil
import subprocess

import pytest

from benches.fixture import rf_port

BOLTZMANN = 1.380649e-23


def source_kelvin(tmp_path, temp, port):
    """Noise temperature of the bench's 50 ohm source, read back from ngspice .noise."""
    deck = tmp_path / "source.spice"
    deck.write_text(f"""source noise temperature
{port}
RLOAD RFIN 0 50 noisy=0
.temp {temp}
.control
set num_threads=1
noise v(rfin) VRF lin 3 2.439e9 2.441e9
setplot noise1
print onoise_spectrum[1]
.endc
.end
""")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, check=True)
    density = float(result.stdout.split("onoise_spectrum[1] =")[1].split()[0])
    return (2 * density) ** 2 / (4 * BOLTZMANN * 50)


def test_ngspice_is_installed():
    assert shutil.which("ngspice"), "ngspice is needed for the bench tests"


@pytest.mark.parametrize("temp", [-40, 27, 85])
def test_rf_source_is_at_290_kelvin(tmp_path, temp):
    assert source_kelvin(tmp_path, temp, rf_port("dc 0 ac 1", temp)) == pytest.approx(290, rel=0.002)


def test_instance_temp_is_not_honoured(tmp_path):
    # the reason for dtemp: ngspice reads temp=16.85 on a resistor as 317 K
    port = "VRF RF_SRC 0 dc 0 ac 1\nRRF RF_SRC RFIN 50 temp=16.85"
    assert source_kelvin(tmp_path, 85, port) == pytest.approx(317, rel=0.01)
