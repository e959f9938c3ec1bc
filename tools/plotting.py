"""Figure set-up shared by the datasheet's plot scripts"""


def pyplot():
    """Return matplotlib's pyplot drawing to files only."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def finish(figure, axes, png, legend_axis=None, legend_size=7):
    """Grid every axis, put the legend on one, and write the PNG."""
    for axis in axes:
        axis.grid(alpha=0.3)
    (legend_axis or axes[-1]).legend(fontsize=legend_size)
    figure.tight_layout()
    figure.savefig(png)
    print(f"wrote {png}")
