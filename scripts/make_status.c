/* $(exit-with COMMAND) runs COMMAND and ends make with its exit status; a recipe
   cannot do that, because make reports every failed recipe as its own status 2 */

#include <stdio.h>
#include <stdlib.h>
#include <sys/wait.h>

#include <gnumake.h>

int plugin_is_GPL_compatible;

static char *exit_with(const char *name, unsigned int count, char **arguments)
{
    int status;

    (void) name;
    (void) count;
    fflush(stdout);
    fflush(stderr);
    status = system(arguments[0]);
    if (status == -1) {
        perror("make: exit-with");
        exit(127);
    }

    /* a command killed by a signal ends as a shell would report it */
    if (WIFSIGNALED(status))
        exit(128 + WTERMSIG(status));
    exit(WEXITSTATUS(status));
}

int make_status_gmk_setup(const gmk_floc *floc)
{
    (void) floc;
    gmk_add_function("exit-with", exit_with, 1, 1, GMK_FUNC_DEFAULT);
    return 1;
}
