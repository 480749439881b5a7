kind = "cells"
[[corner]
name = "odd"
