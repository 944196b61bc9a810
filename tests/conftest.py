"""regora first, so that numpy, imported by the tests after it, leaves its AVX-512 loops off
(regora's package file says why)."""
import regora  # noqa: F401
