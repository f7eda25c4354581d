# Crosstalk at the dynamic node


class XtalkError(Exception):
    pass
