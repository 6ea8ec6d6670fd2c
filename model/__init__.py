"""baltrack integration model."""


def run(params_path, out_dir, plots=True):
    """Every figure of the model for one parameter file, as a dict; see model.figures."""
    from model.figures import run as run_figures

    return run_figures(params_path, out_dir, plots)
