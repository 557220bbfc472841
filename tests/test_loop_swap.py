import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
import loop_swap  # noqa: E402


def test_cells_are_chosen_by_name():
    assert loop_swap.parse_cells("pfd, cp") == ["pfd", "cp"]
    assert loop_swap.parse_cells("") == []
    assert loop_swap.parse_cells("all") == loop.BLOCKS


def test_unknown_block_fails():
    with pytest.raises(loop.BenchError):
        loop_swap.parse_cells("pfd,warp_core")
