"""benches/start_noise.spice is what pushpush.start_noise writes, and its streams end at 8 ns."""
import re

from pushpush import start_noise


def test_file_is_current():
    assert open(start_noise.PATH).read() == start_noise.text()


def test_streams_end_with_their_last_point():
    text = start_noise.text()
    sources = re.findall(r"^(IN\w+) xdut\.(\w+) 0 pwl\(", text, re.M)
    assert [n for _, n in sources] == start_noise.NODES
    bodies = re.findall(r"pwl\((.*?\s0)\)$", text, re.S | re.M)
    assert len(bodies) == len(start_noise.NODES)
    for body in bodies:
        pts = body.replace("\n+", " ").split()
        times = pts[0::2]
        assert times[0] == "0" and times[-1] == "8n" and pts[-1] == "0"
        assert len(times) == round(start_noise.T_END / start_noise.T_NOISE) + 1


def test_density_is_the_tanks():
    # sigma^2 x 2 T_NOISE = 4kT/Rp at 300 ohm: about 5.5e-23 A^2/Hz
    assert abs(start_noise.ISIG ** 2 * 2 * start_noise.T_NOISE / 5.525e-23 - 1) < 0.01
