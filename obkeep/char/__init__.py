# Cell characterisation


class CharError(Exception):
    pass
