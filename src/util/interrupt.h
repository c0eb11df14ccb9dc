// Interrupts and child processes
#pragma once

#include <filesystem>
#include <string>
#include <sys/types.h>

namespace omleak {

// Block SIGINT, SIGTERM and SIGHUP in the calling thread and in every thread it starts later, and
// start one watcher thread that takes them. On a signal the watcher kills and reaps every child
// started through fork_child, removes every temporary file still open and ends the process with
// 128 plus the signal number. Call it first in main, before any other thread exists.
void handle_interrupts();

// Fork a child that an interrupt will end. Returns the pid in the parent and 0 in the child,
// whose signal mask and SIGPIPE disposition are reset before it returns. Throws an Error when
// an interrupt is already being handled or fork fails.
pid_t fork_child(const std::string& name);

// Forget a child once it has been reaped
void child_reaped(pid_t pid);

// Temporary files that an interrupt removes
void track_temporary(const std::filesystem::path& file);
void untrack_temporary(const std::filesystem::path& file);

// True once an interrupt is being handled
bool interrupted();

// Wait for good when an interrupt is being handled, so that the watcher alone ends the process
// and sets its exit code; return at once otherwise
void wait_if_interrupted();

}  // namespace omleak
