TABLE = {"a": lambda: __import__("caseroot.dunder.a", fromlist=["x"])}
