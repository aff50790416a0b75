class SizeError(ValueError):
    pass


def need(params, names, primitive):
    for name in names:
        if name not in params or params[name] is None:
            raise SizeError(f"{primitive}: parameter '{name}' is missing")


def at_least(kit, primitive, name, value, key):
    limit = kit.rule(key)
    if value < limit - 1e-9:
        raise SizeError(f"{primitive}: {name} = {value} um is below {kit.rule_name(key)} ({limit} um)")


def whole(primitive, name, value, least=1, multiple=1):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise SizeError(f"{primitive}: {name} = {value!r} must be a whole number of at least {least}")
    if value % multiple:
        raise SizeError(f"{primitive}: {name} = {value} must be a multiple of {multiple}")
