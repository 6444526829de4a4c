* kopath device tables: {cell}, {circuit} fans
.lib "{models}" {section}
.temp {temperature}

* every distinct device as a fan of gate values, drains and sources on buses
{fans}

{buses}

{control}
.end
