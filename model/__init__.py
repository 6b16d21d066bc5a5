from model.loop import replay  # noqa: F401
