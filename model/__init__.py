"""baltrack integration model."""


def run(params_path, out_dir, plots=True, eye_only=False):
    """Every figure of the model for one parameter file, as a dict; see model.figures."""
    from model.figures import run as run_figures

    return run_figures(params_path, out_dir, plots, eye_only)
