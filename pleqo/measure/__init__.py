def main(argv=None):
    # imported on call, because runpy warns when the package has already imported its own __main__
    from .__main__ import main

    return main(argv)
