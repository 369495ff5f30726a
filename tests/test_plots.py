import numpy as np
import pytest

from nsadc import plots


def test_conversion_figure_needs_the_conversion(tmp_path):
    time = np.linspace(0, 1100e-9, 1000)
    columns = {"v(x1.xcore.topp)": np.full(1000, 0.6), "v(x1.xcore.topn)": np.full(1000, 0.4)}
    with pytest.raises(ValueError):
        plots.conversion_figure(time, columns, 11, tmp_path / "out.png")
    plots.conversion_figure(time, columns, 0, tmp_path / "out.png")
    assert (tmp_path / "out.png").stat().st_size > 1000
