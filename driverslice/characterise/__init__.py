# Liberty characterisation


class CharacteriseError(Exception):
    pass
