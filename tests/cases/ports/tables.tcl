namespace eval leaf::goodcase {
    variable ports {
        {IN   input  m1 signal}
        {OUT  output m3 signal}
        {VPWR inout  m2 power}
        {VGND inout  m2 ground}
    }
}

namespace eval leaf::duplicatecase {
    variable ports {
        {IN   input  m1 signal}
        {OUT  output m3 signal}
        {IN   input  m1 signal}
    }
}

namespace eval leaf::nodirectioncase {
    variable ports {
        {IN   input  m1 signal}
        {OUT  m3 signal}
    }
}

namespace eval leaf::shortcase {
    variable ports {
        {IN   input  m1}
    }
}

namespace eval leaf::longcase {
    variable ports {
        {IN   input  m1 signal 0.14}
    }
}

namespace eval leaf::directioncase {
    variable ports {
        {IN   in     m1 signal}
    }
}

namespace eval leaf::layercase {
    variable ports {
        {IN   input  metal5 signal}
    }
}

namespace eval leaf::usecase {
    variable ports {
        {VDD  inout  m2 supply}
    }
}

namespace eval leaf::emptycase {
    variable ports {}
}

namespace eval leaf::notablecase {
    variable sizes {}
}
