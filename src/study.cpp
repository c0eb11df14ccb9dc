// Surrogate study
#include "study.h"

namespace omleak {

int run_study(const StudyOptions&) { return 1; }

}  // namespace omleak
