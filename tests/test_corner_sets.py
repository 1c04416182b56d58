from pathlib import Path

import pytest

from model.parameters import Parameters, staleness

CASES = Path(__file__).parent / "cases"
CORNERS = ("tt", "ss_hot", "ff_cold", "fs_cold", "sf_hot")


@pytest.mark.parametrize("corner", CORNERS)
def test_corner_set_stands_for_the_present_sources(corner):
    parameters = Parameters.from_json(CASES / f"corner_{corner}.json")
    assert parameters.corner == corner
    assert parameters.generated_by == "make corner-cases"
    reason = staleness(parameters)
    assert not reason, f"corner_{corner}.json is stale ({reason}); run make corner-cases"
