#include "kit/process.hpp"

#include "kit/error.hpp"

#include <cerrno>
#include <cstring>
#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

namespace headtail {

ProgramOutput program_output(const std::vector<std::string>& arguments, const std::string& folder)
{
    if (arguments.empty())
        fail("program_output needs a program");
    std::vector<char*> argv;
    for (const std::string& argument : arguments)
        argv.push_back(const_cast<char*>(argument.c_str()));
    argv.push_back(nullptr);

    int pipe_ends[2];
    // close-on-exec, so that a program that another thread starts meanwhile does not hold the
    // write end open and keep the read below waiting for it
    if (::pipe2(pipe_ends, O_CLOEXEC) != 0)
        fail("pipe failed: " + std::string(std::strerror(errno)));
    pid_t child = ::fork();
    if (child < 0)
        fail("fork failed: " + std::string(std::strerror(errno)));
    if (child == 0) {
        int quiet = ::open("/dev/null", O_RDWR);
        if (quiet < 0 || ::chdir(folder.c_str()) != 0)
            ::_exit(127);
        ::dup2(quiet, 0);
        ::dup2(pipe_ends[1], 1);
        ::dup2(quiet, 2);
        ::close(pipe_ends[0]);
        ::execvp(argv[0], argv.data());
        ::_exit(127);
    }
    ::close(pipe_ends[1]);
    ProgramOutput result;
    char buffer[4096];
    while (true) {
        ssize_t count = ::read(pipe_ends[0], buffer, sizeof buffer);
        if (count < 0 && errno == EINTR)
            continue;
        if (count <= 0)
            break;
        result.out.append(buffer, static_cast<size_t>(count));
    }
    ::close(pipe_ends[0]);
    int status = 0;
    while (::waitpid(child, &status, 0) < 0)
        if (errno != EINTR)
            fail("waitpid failed");
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : 128 + (WIFSIGNALED(status) ? WTERMSIG(status) : 0);
    while (!result.out.empty() && (result.out.back() == '\n' || result.out.back() == '\r'))
        result.out.pop_back();
    return result;
}

}  // namespace headtail
