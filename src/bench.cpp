// Benchmark against direct runs
#include "bench.h"

namespace omleak {

int run_bench(const BenchOptions&) { return 1; }

}  // namespace omleak
