* kopath device tables: {cell}, {circuit} fans
{library}
.temp {temperature}

* every distinct device as a fan of gate values, drains and sources on buses
{fans}

{buses}

{control}
.end
